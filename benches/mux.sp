mux4 on-resistance, off leakage and break before make
*------------------------------------------------------------------------------
* mux.sp  Site selector Ron, leakage and switch overlap
*------------------------------------------------------------------------------
.include ../cells/ls_up.sp
.include ../cells/mux4.sp

.param sel=0

* supplies
vdd    vdd   0     {vdd}
vddd   vddd  0     {vddd}

* select lines from logic outputs
vsel0  sel0s 0     pwl(0 0 2u 0 2.005u {vddd} 6u {vddd} 6.005u 0)
vsel1  sel1s 0     0
rsel0  sel0s sel0  2k
rsel1  sel1s sel1  2k

* NODE held by the loop, the selected site sinks its current
vnode  node  0     0.8
isite  s0    0     20u
vs1    s1    0     0
vs2    s2    0     0
vs3    s3    0     0
cs0    s0    0     0.3p

x1     s0 s1 s2 s3 node sel0 sel1 vdd vddd 0 mux4

.control
let ron_ohm   = 1e30
let leak_na   = 1e30
let gap_ns    = -999
let gap_up    = -999
let gap_down  = -999
let ron       = 0
let leak      = 0

* on-resistance of site 0
op
let ron = (v(node) - v(s0)) / 20u
if ron > 0
  let ron_ohm = ron
end

* overlap of the gate drives, site 0 to 1 and back
* A switch is off once its NMOS gate is below 0.6 V and its PMOS gate above
* VDD - 0.6 V. Every time is preset to -1, so a measure that did not run
* leaves the gap at its failing value.
tran 1n 10u
let vpmos = v(vdd)[0] - 0.6
compose windows values 1u 5u 9u
let direction = 0
while direction < 2
  let t0 = windows[direction]
  let t1 = windows[direction + 1]
  let off_n = -1
  let off_p = -1
  let on_n  = -1
  let on_p  = -1
  if direction = 0
    meas tran off_n when v(x1.en0)=0.6 fall=1 from=$&t0 to=$&t1
    meas tran off_p when v(x1.en0b)=$&vpmos rise=1 from=$&t0 to=$&t1
    meas tran on_n when v(x1.en1)=0.6 rise=1 from=$&t0 to=$&t1
    meas tran on_p when v(x1.en1b)=$&vpmos fall=1 from=$&t0 to=$&t1
  else
    meas tran off_n when v(x1.en1)=0.6 fall=1 from=$&t0 to=$&t1
    meas tran off_p when v(x1.en1b)=$&vpmos rise=1 from=$&t0 to=$&t1
    meas tran on_n when v(x1.en0)=0.6 rise=1 from=$&t0 to=$&t1
    meas tran on_p when v(x1.en0b)=$&vpmos fall=1 from=$&t0 to=$&t1
  end
  let gap = -999
  if off_n > 0 and off_p > 0 and on_n > 0 and on_p > 0
    let t_off = off_n
    if off_p > t_off
      let t_off = off_p
    end
    let t_on = on_n
    if on_p < t_on
      let t_on = on_p
    end
    let gap = (t_on - t_off) * 1e9
  else
    echo "note: a gate drive did not cross its threshold in direction $&direction"
  end
  if direction = 0
    let gap_up = gap
  else
    let gap_down = gap
  end
  let direction = direction + 1
end
let gap_ns = gap_up
if gap_down < gap_up
  let gap_ns = gap_down
end

* leakage into the three off sites, at 85 C
option temp=85
op
let leak = (abs(i(vs1)) + abs(i(vs2)) + abs(i(vs3))) * 1e9
let leak_na = leak

print ron_ohm leak_na gap_up gap_down gap_ns
.endc
.end
