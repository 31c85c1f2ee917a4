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
let gap_ns    = -1e30
let gap_up    = -1e30
let gap_down  = -1e30
let ron       = 0
let leak      = 0
let t_off     = 0
let t_on      = 0

* on-resistance of site 0
op
let ron = (v(node) - v(s0)) / 20u
if ron > 0
  let ron_ohm = ron
end

* overlap of the gate drives, site 0 to 1 and back
tran 1n 10u
let t_off = 0
let t_on = 0
meas tran t_off when v(x1.en0)=0.6 fall=1 from=1u
meas tran t_on when v(x1.en1)=0.6 rise=1 from=1u
if t_on > 0
  let gap_up = (t_on - t_off) * 1e9
end
let t_off = 0
let t_on = 0
meas tran t_off when v(x1.en1)=0.6 fall=1 from=5u
meas tran t_on when v(x1.en0)=0.6 rise=1 from=5u
if t_on > 0
  let gap_down = (t_on - t_off) * 1e9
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

print ron_ohm leak_na gap_ns
.endc
.end
