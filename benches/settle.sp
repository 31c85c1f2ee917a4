settle: OUT after a site switch between pH 4 and pH 10
*------------------------------------------------------------------------------
* settle.sp  Site switching into the 10 pF pad load
*------------------------------------------------------------------------------
.include rig.sp

.control
set wr_singlescale
set wr_vecnames
alterparam ph1 = 4
alterparam ph2 = 10
alterparam sel = 0
reset
let up20 = 0
let down20 = 0
let outnow = 0
let nodenow = 0
let refnow = 0
let outinow = 0
let vknow = 0
let vddnow = 0
.endc

.include trim.sp

.control
echo "code $&trimcode" > settle.dat
foreach site 1 2
  alterparam sel = $site
  reset
  op
  let outnow = v(out)
  let nodenow = v(xch.node)
  let refnow = v(xch.xread.vdsref)
  let outinow = v(xch.outi)
  let vknow = v(xch.xread.vk)
  let vddnow = v(vdd)
  echo "out_$site $&outnow" >> settle.dat
  echo "node_$site $&nodenow" >> settle.dat
  echo "vdsref_$site $&refnow" >> settle.dat
  echo "outi_$site $&outinow" >> settle.dat
  echo "vk_$site $&vknow" >> settle.dat
end
echo "vdd $&vddnow" >> settle.dat

* pH 4 to pH 10 at 10 us, back at 50 us
alterparam sel = 1
alterparam selnext = 2
alterparam tswitch = 10u
alterparam tback = 50u
reset
tran 20n 90u
wrdata settle_wave.txt v(out)
let up20 = 1e30
let down20 = 1e30
meas tran up20 find v(out) at=30.005u
meas tran down20 find v(out) at=70.005u
echo "after_up $&up20" >> settle.dat
echo "after_down $&down20" >> settle.dat
.endc
.end
