model_comp: comparator trip point at the trim target for the channel model
*------------------------------------------------------------------------------
* model_comp.sp  Static comparator offset at V7 plus half an output LSB
*------------------------------------------------------------------------------
.include ../cells/comp.sp

.param v7=2.0 halflsb=0.009

* supplies
vdd    vdd   0 {vdd}
vddd   vddd  0 {vddd}

* clock from a logic output
vck    cks   0 pulse(0 {vddd} 100n 3n 3n 3u 8u)
rck    cks   ck 2k

* OUTI, low impedance
vouti  inp0  0 dc {v7 + halflsb}
rinp   inp0  inp 100

* tester pin TGT, shifted by the search
vtgt   tgt   0 dc {v7 + halflsb}
vshift tgo   tgt dc 0
rtgt   tgo   inn 10k
ctgt   inn   0 5p

x1     inp inn ck q vdd vddd 0 comp
cq     q     0 20f

* The operating point would leave the output latch metastable.
.nodeset v(x1.latch_q)=0 v(x1.latch_qb)={vdd}

.control
* Vectors are made before the first analysis so that they outlive the
* plots destroyed inside the loop.
let lo = -20e-3
let hi = 20e-3
let mid = 0
let shift = 0
let step = 0
let half = 0
let qlast = 0
let vsupply = 0
let undecided = 0

* trip point of OUTI - TGT, binary search
while step < 12
  let mid = (lo + hi) / 2
  let shift = -mid
  alter vshift dc = $&shift
  tran 2n 600n

  * A failed measure keeps its old value, so both are preset.
  let qlast = -1
  let vsupply = -1
  meas tran qlast find v(q) at=590n
  meas tran vsupply find v(vddd) at=590n
  let half = vsupply / 2
  if qlast > half
    let hi = mid
  else
    let lo = mid
  end
  if vsupply < 0 or qlast < 0 or abs(qlast - half) < 0.3 * vsupply
    let undecided = undecided + 1
  end
  destroy
  let step = step + 1
end

let trip = (lo + hi) / 2
echo "cmp_offset $&trip" > model_comp.dat
echo "low $&lo" >> model_comp.dat
echo "high $&hi" >> model_comp.dat
echo "undecided $&undecided" >> model_comp.dat
.endc
.end
