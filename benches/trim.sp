*------------------------------------------------------------------------------
* trim.sp  Bench trim search on OUT at pH 7
*------------------------------------------------------------------------------
* The deck selects a pH-7 site before this block. The rule is that of the
* trim logic, the largest code with OUT below the target, which is V7 plus
* half an output LSB (0.86 uA over the 36 uS of M2 is 24 mV).

.control
let trimtarget = 2.012
let trimcode = 0
let trimbit = 32
while trimbit >= 1
  let trimtrial = trimcode + trimbit
  alterparam code = $&trimtrial
  reset
  op
  if v(out) < trimtarget
    let trimcode = trimtrial
  end
  let trimbit = floor(trimbit / 2)
end
alterparam code = $&trimcode
reset
.endc
