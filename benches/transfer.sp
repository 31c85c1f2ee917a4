transfer: gain, sensitivity and nonlinearity against surface potential
*------------------------------------------------------------------------------
* transfer.sp  Trimmed transfer of the nominal and offset sensors
*------------------------------------------------------------------------------
.include rig.sp

.control
set wr_singlescale
set wr_vecnames
.endc

* nominal sensor
.include trim.sp
.control
dc vph0 4 10 0.25
wrdata transfer_nom.txt v(out) v(xs0.gs) v(xch.node) v(xch.xread.vdsref) v(xch.outi) v(vdd) v(xch.xread.vk)
echo "code $&trimcode" > transfer_nom.dat
alterparam voff = -0.15
reset
.endc

* sensor offset -150 mV
.include trim.sp
.control
dc vph0 4 10 0.25
wrdata transfer_m150.txt v(out) v(xs0.gs) v(xch.node) v(xch.xread.vdsref) v(xch.outi) v(vdd) v(xch.xread.vk)
echo "code $&trimcode" > transfer_m150.dat
alterparam voff = 0.15
reset
.endc

* sensor offset +150 mV
.include trim.sp
.control
dc vph0 4 10 0.25
wrdata transfer_p150.txt v(out) v(xs0.gs) v(xch.node) v(xch.xread.vdsref) v(xch.outi) v(vdd) v(xch.xread.vk)
echo "code $&trimcode" > transfer_p150.dat

* output step of one code at the trimmed point
op
let outcode = v(out)
echo "out_code $&outcode" >> transfer_p150.dat
let othercode = trimcode - 1
if trimcode = 0
  let othercode = 1
end
alterparam code = $&othercode
reset
op
let outother = v(out)
echo "out_other $&outother" >> transfer_p150.dat
.endc
.end
