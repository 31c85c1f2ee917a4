model_transfer: trimmed transfer of the nominal sensor on transistors
*------------------------------------------------------------------------------
* model_transfer.sp  Channel transfer that the model is compared with
*------------------------------------------------------------------------------
.include rig.sp

.control
set wr_singlescale
set wr_vecnames
.endc

.include trim.sp

.control
op
let vref = v(vref)
echo "code $&trimcode" > model_transfer.dat
echo "vref $&vref" >> model_transfer.dat
dc vph0 4 10 0.25
wrdata model_transfer.txt v(out) v(xs0.gs) v(xch.node) v(xch.xread.vdsref) v(xch.outi) v(vdd) v(xch.xread.vk)
.endc
.end
