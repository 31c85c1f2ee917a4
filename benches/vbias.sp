vbias: pH-7 output move when VBIAS in use differs from its trim value
*------------------------------------------------------------------------------
* vbias.sp  Trim at 2.00 V, read at 1.98 and 2.02 V
*------------------------------------------------------------------------------
.include rig.sp

.control
let vbias_move_ph = 1e30
let slope = 0
let base = 0
.endc

.include trim.sp

.control
dc vph0 4 10 6
let slope = (v(out)[0] - v(out)[1]) / 6
dc vbs 1.98 2.02 0.02
let base = v(out)[1]
if slope > 0
  let vbias_move_ph = vecmax(abs(v(out) - base)) / slope
end
print trimcode slope vbias_move_ph
.endc
.end
