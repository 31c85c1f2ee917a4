span: trimmed OUT at pH 4 and 10 and end-point gain
*------------------------------------------------------------------------------
* span.sp  Short readout check at pH 4, 7 and 10
*------------------------------------------------------------------------------
.include rig.sp

.control
let out_ph4_v  = 99
let out_ph10_v = 99
let gain_vv    = 0
let lost       = 0
save v(out) v(xs0.gs) v(xch.outi) v(xch.node) v(xch.xread.vdsref) v(vdd) @n.xch.xread.xcore.xm2.nsg13_hv_pmos[ids]
.endc

.include trim.sp

.control
dc vph0 4 10 3
let out = v(out)
let gate = v(xs0.gs)
let outi = v(xch.outi)
let error = abs(v(xch.node) - v(xch.xread.vdsref))
let im2 = @n.xch.xread.xcore.xm2.nsg13_hv_pmos[ids]
let top = v(vdd)[0] - 0.1

* regulation at every point
* M2 must carry at least 1 uA (5 % of the site current), or else the keeper
* holds NODE and OUT no longer follows the site.
if length(out) < 3
  let lost = 1
end
let point = 0
while point < length(out)
  if error[point] > 0.01 or outi[point] < 0.1 or outi[point] > top or im2[point] < 1u
    let lost = 1
    let phnow = v(v-sweep)[point]
    echo "note: the loop does not regulate at pH $&phnow"
  end
  let point = point + 1
end

if lost = 0
  let out_ph4_v = out[0]
  let out_ph10_v = out[2]
  let gain_vv = (out[2] - out[0]) / (gate[2] - gate[0])
end
print trimcode out_ph4_v out_ph10_v gain_vv
.endc
.end
