power: supply power of the trimmed channel at pH 4, 7 and 10
*------------------------------------------------------------------------------
* power.sp  Power from VDD, VDDD and VBIAS, comparator idle
*------------------------------------------------------------------------------
.include rig.sp
.include trim.sp

.control
echo "code $&trimcode" > power.dat
foreach acidity 4 7 10
  alterparam ph0 = $acidity
  reset
  tran 50n 30u
  let pavg = 1e30
  let nodeend = 1e30
  let refend = 1e30
  let outiend = 1e30
  let vkend = 1e30
  let supply = -(v(vdd) * i(vdd) + v(vddd) * i(vddd) + v(vbias) * i(vbs))
  meas tran pavg avg supply from=10u to=30u
  meas tran nodeend find v(xch.node) at=30u
  meas tran refend find v(xch.xread.vdsref) at=30u
  meas tran outiend find v(xch.outi) at=30u
  meas tran vkend find v(xch.xread.vk) at=30u
  let vddnow = v(vdd)[0]
  echo "power_$acidity $&pavg" >> power.dat
  echo "node_$acidity $&nodeend" >> power.dat
  echo "vdsref_$acidity $&refend" >> power.dat
  echo "outi_$acidity $&outiend" >> power.dat
  echo "vk_$acidity $&vkend" >> power.dat
  echo "vdd_$acidity $&vddnow" >> power.dat
end
.endc
.end
