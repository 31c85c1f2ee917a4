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
let point      = 0
let phnow      = 0
compose levels values 4 7 10
compose outs   values 0 0 0
compose gates  values 0 0 0
.endc

.include trim.sp

* regulation at every point
* OUTI must stay above VK, or else the keeper can hold NODE with M2 off and
* OUT no longer follows the site.
.control
while point < 3
  let phnow = levels[point]
  alter vph0 dc = phnow
  op
  let outs[point] = v(out)
  let gates[point] = v(xs0.gs)
  let error = abs(v(xch.node) - v(xch.xread.vdsref))
  if error > 0.01 or v(xch.outi) < 0.1 or v(xch.outi) > v(vdd) - 0.1 or v(xch.outi) < v(xch.xread.vk)
    let lost = 1
    echo "note: the loop does not regulate at pH $&phnow"
  end
  let point = point + 1
end

if lost = 0
  let out_ph4_v = outs[0]
  let out_ph10_v = outs[2]
  let gain_vv = (outs[2] - outs[0]) / (gates[2] - gates[0])
end
print trimcode out_ph4_v out_ph10_v gain_vv
.endc
.end
