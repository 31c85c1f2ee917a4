offsets: trimmed transfer against the sensor offset
*------------------------------------------------------------------------------
* offsets.sp  Trimmed transfer of sensors from -180 to +180 mV
*------------------------------------------------------------------------------
.include rig.sp

.control
set wr_singlescale
set wr_vecnames
* -180 to +180 mV, finer near zero where the offset window closes
compose steps values 0 6 12 18 24 30 32 34 35 36 37 38 40 42 48 54 60 66 72
let offsets = (steps - 36) * 0.005
let index = 0
let count = length(offsets)
echo "index voff code" > offsets.dat

while index < count
  let voffnow = offsets[index]
  alterparam voff = $&voffnow
  alterparam ph0 = 7
  reset

* trim search of the trim logic's rule
  let trimcode = 0
  let trimbit = 32
  while trimbit >= 1
    let trimtrial = trimcode + trimbit
    alterparam code = $&trimtrial
    reset
    op
    if v(out) < v(tgts)
      let trimcode = trimtrial
    end
    let trimbit = floor(trimbit / 2)
  end
  alterparam code = $&trimcode
  reset

  dc vph0 4 10 0.25
  wrdata offsets_{$&index}.txt v(out) v(xs0.gs) v(xch.node) v(xch.xread.vdsref) v(xch.outi) v(vdd) v(xch.xread.vk)
  echo "$&index $&voffnow $&trimcode" >> offsets.dat
  let index = index + 1
end
let sensors = index
print sensors
.endc
.end
