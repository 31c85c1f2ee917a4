readout: end-point gain of the readout block alone, trimmed to V7
*------------------------------------------------------------------------------
* readout.sp  Readout block with one site, trim current and pad load
*------------------------------------------------------------------------------
* The DAC is replaced by a bench current into NODE. A bisection on that
* current brings OUTI to V7 at pH 7, then pH is swept from 4 to 10.

.include ../cells/ls_up.sp
.include ../cells/comp.sp
.include ../cells/esd_out.sp
.include isfet.sp

.param v7=2.0 vbias_v=2.0 vref_v=0.945 ph=7 halflsb=0.009

* supplies and bias reference
vdd    vdd   0     {vdd}
vddd   vddd  0     {vddd}
vbs    vbsrc 0     {vbias_v}
rbs    vbsrc vbias 100

* nominal site through the selector's on-resistance
vref   vref  0     {vref_v}
voff   voff  0     0
vph    phn   0     {ph}
xs0    s0    vref  phn  voff 0 isfet
xron   s0    node  0     rsil w=1u l=21u                  $ about 150 ohm, the mux4 switch at 0.8 V

* trim current into NODE, set by the search
itrim  0     node  dc 0

* readout block
xdut   node  node  outi  iref  vbias vdd 0 readout

* DAC reference as the IREF load, 8 units of two 1u/10u devices
xrefa  iref  iref  refmid 0 sg13_hv_nmos w=8u l=10u
xrefb  refmid iref 0     0  sg13_hv_nmos w=8u l=10u

* pad resistor and clamps, pad load, comparator with its clock low
xesd   outi  out   vdd   0  esd_out
cpad   out   0     10p
vtgt   tgts  0     {v7 + halflsb}
rtgt   tgts  tgt   10k
ctgt   tgt   0     5p
vck    cks   0     0
rck    cks   ck    2k
xcomp  outi  tgt   ck    q  vdd vddd 0 comp
cq     q     0     20f

* V7 as a node, so that .control can read the parameter
vv7    v7n   0     {v7}

* |Vtp| of an M2 unit with its well on its source, at 0.1 uA x W/L
vvt    vddvt 0     {vdd}
xvtp   vtps  vtps  vddvt vddvt sg13_hv_pmos w=0.6u l=4u
ivtp   vtps  0     15n

.control
set wr_singlescale
set wr_vecnames
let low = -40e-6
let high = 40e-6
let step = 0

* trim: OUTI falls as the current into NODE rises
alter vph dc = 7
while step < 36
  let middle = (low + high) / 2
  alter itrim dc = $&middle
  op
  if v(outi) > v(v7n)
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let trim = (low + high) / 2
alter itrim dc = $&trim

* transfer over pH 4 to 10, figures in meas/post.py
echo "trim $&trim" > readout.dat
dc vph 4 10 0.5
let outi = v(outi)
let gate = v(xs0.gs)
let node = v(node)
let vdsref = v(xdut.vdsref)
let vgp = v(xdut.xcore.vgp)
let vtp = v(vddvt) - v(vtps)
let vdd = v(vdd)
let vk = v(xdut.vk)
wrdata readout.txt outi gate node vdsref vgp vtp vdd vk
.endc
.end
