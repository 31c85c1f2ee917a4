trim_comp: comparator trip point, held and driven by the readout, for the trim model
*------------------------------------------------------------------------------
* trim_comp.sp  Comparator static and dynamic offset at the trim target
*------------------------------------------------------------------------------
* The readout block is trimmed at pH 7 by a bench current into NODE, which
* stands in for the DAC's DC current, so that OUTI sits at TGT. Both trip
* searches run in one deck and so see one mismatch draw of the comparator.
* The first holds OUTI through 100 ohm, as the comparator bench does, and
* gives the static offset. The second leaves OUTI to the readout, and its
* trip less the first is the dynamic offset.
*
* The mux and the DAC are left out, which makes each transient about four
* times cheaper, and a run takes about 15 s of CPU against 140 s for
* comp_drive.sp. Without mismatch this deck gave a dynamic offset of
* 0.05 mV at tt, ss_cold and ff_hot, and comp_drive.sp, which trims the
* whole channel, gave 0.02, 0.02 and 0.06 mV in its finer steps.

.include ../cells/readout.sp
.include ../cells/ls_up.sp
.include ../cells/comp.sp
.include ../cells/esd_out.sp
.include isfet.sp

.param v7=2.0 vbias_v=2.0 vref_v=0.945 halflsb=0.009

* supplies and bias reference
vdd    vdd   0     {vdd}
vddd   vddd  0     {vddd}
vbs    vbsrc 0     {vbias_v}
rbs    vbsrc vbias 100

* nominal site at pH 7 through the selector's on-resistance
vref   vref  0     {vref_v}
voff   voff  0     0
vph    phn   0     7
xs0    s0    vref  phn  voff 0 isfet
xron   s0    node  0     rsil w=1u l=21u                  $ about 150 ohm, the mux4 switch at 0.8 V

* trim current into NODE, set by the search
itrim  0     node  dc 0

* readout block
xdut   node  node  outi  iref  vbias vdd 0 readout

* DAC reference as the IREF load, 8 units of two 1u/10u devices
xrefa  iref  iref  refmid 0 sg13_hv_nmos w=8u l=10u
xrefb  refmid iref 0     0  sg13_hv_nmos w=8u l=10u

* estimated wire loads, as in the channel
xwnode node  0     cparasitic c=40f
xwouti outi  0     cparasitic c=60f
xwiref iref  0     cparasitic c=15f

* pad resistor and clamps, pad load
xesd   outi  out   vdd   0  esd_out
cpad   out   0     10p

* tester pin TGT
vtgt   tgts  0     {v7 + halflsb}
rtgt   tgts  tgt   10k
ctgt   tgt   0     5p

* comparator, clock from a logic output
vck    cks   0     0
rck    cks   ck    2k
xcomp  outi  tgt   ck    q  vdd vddd 0 comp
cq     q     0     20f

* stiff drive, through 1 Tohm while the readout drives alone
vstiff stiff 0     {v7 + halflsb}
rstiff stiff outi  1e12

.control
* Vectors are made before the first analysis so that they outlive the
* plots destroyed inside the searches.
let target      = 0
let coarse      = 1e30
let fine        = 1e30
let low         = 0
let high        = 0
let middle      = 0
let trimmed     = 0
let step        = 0
let outi0       = 1e30
let regulated   = 0
let vlogic      = 0
let half        = 0
let arrangement = 0
let lo          = 0
let hi          = 0
let lo_start    = 0
let hi_start    = 0
let steps       = 0
let mid         = 0
let tgt_now     = 0
let qlast       = 0
let outp        = 0
let outn        = 0
let undecided   = 0
let edge        = 0
compose trips values 1e30 1e30
compose clock values 0 1 20n 3n 3n 3u 8u

* trim: OUTI falls as the current into NODE rises
* A coarse and a fine sweep, each read where OUTI falls through TGT, cost
* less than a bisection of operating points.
op
let target = v(tgts)
destroy
dc itrim -40u 40u 2u
meas dc coarse when v(outi)=$&target fall=1
destroy
if coarse < 1
  let low = coarse - 2e-6
  let high = coarse + 2e-6
  dc itrim $&low $&high 50n
  meas dc fine when v(outi)=$&target fall=1
  destroy
  if fine < 1
    let trimmed = 1
    let middle = fine
  end
end
alter itrim dc = $&middle

* trimmed operating point, clock low
op
let outi0 = v(outi)
let vlogic = v(vddd)
let half = vlogic / 2
if abs(v(node) - v(xdut.vdsref)) < 0.01 and v(outi) > 0.1 and v(outi) < v(vdd) - 0.1
  let regulated = 1
end
alter vstiff dc = $&outi0
let clock[1] = vlogic
alter @vck[pulse] = clock

* trip point of OUTI - TGT, one clock pulse a trial
* Held: +-6.4 mV in 0.1 mV steps. Driven: +-0.8 mV around the held trip
* point, in the same steps. A trial counts only where the StrongARM
* outputs have split.
let arrangement = 0
while arrangement < 2
  if arrangement = 0
    alter rstiff = 100
    let lo = -6.4e-3
    let hi = 6.4e-3
    let steps = 7
  else
    alter rstiff = 1e12
    let lo = trips[0] - 0.8e-3
    let hi = trips[0] + 0.8e-3
    let steps = 4
  end
  let lo_start = lo
  let hi_start = hi
  let step = 0
  while step < steps
    let mid = (lo + hi) / 2
    let tgt_now = outi0 - mid
    alter vtgt dc = $&tgt_now
    tran 1n 70n
    let qlast = 1e30
    let outp = 1e30
    let outn = 1e30
    meas tran qlast find v(q) at=68n
    meas tran outp find v(xcomp.outp) at=68n
    meas tran outn find v(xcomp.outn) at=68n
    if abs(outp - outn) < v(vdd)[0] / 2 or abs(qlast - half) < 0.3 * vlogic
      let undecided = undecided + 1
    end
    if qlast > half
      let hi = mid
    else
      let lo = mid
    end
    destroy
    let step = step + 1
  end
  if lo = lo_start or hi = hi_start
    let edge = edge + 1
  end
  let trips[arrangement] = (lo + hi) / 2
  let arrangement = arrangement + 1
end

let held = trips[0]
let driven = trips[1]
echo "outi0 $&outi0" > trim_comp.dat
echo "trimmed $&trimmed" >> trim_comp.dat
echo "regulated $&regulated" >> trim_comp.dat
echo "trip_held $&held" >> trim_comp.dat
echo "trip_driven $&driven" >> trim_comp.dat
echo "undecided $&undecided" >> trim_comp.dat
echo "edge $&edge" >> trim_comp.dat
.endc
.end
