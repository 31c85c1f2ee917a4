*------------------------------------------------------------------------------
* trim.sp  Bench trim search on OUT at pH 7
*------------------------------------------------------------------------------
* The deck selects a pH-7 site before this block. The rule is that of the
* trim logic, the largest code with OUT below TGT, which the tester sets to
* V7 plus half an output LSB. A reset restores the corner's temperature, so
* each reset here is followed by the trim temperature, where the deck sets
* trimtemp.

.control
let trimcode = 0
let trimbit = 32
while trimbit >= 1
  let trimtrial = trimcode + trimbit
  alterparam code = $&trimtrial
  reset
  if $?trimtemp
    option temp=$trimtemp
  end
  op
  if v(out) < v(tgts)
    let trimcode = trimtrial
  end
  let trimbit = floor(trimbit / 2)
end
alterparam code = $&trimcode
reset
if $?trimtemp
  option temp=$trimtemp
end
.endc
