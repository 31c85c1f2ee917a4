drift: pH-7 output over supply and temperature after a 27 C trim
*------------------------------------------------------------------------------
* drift.sp  Trim at 27 C and 3.3 V, then the 3 x 3 grid
*------------------------------------------------------------------------------
.include rig.sp

.control
set wr_singlescale
set wr_vecnames
let outnow = 0
let nodenow = 0
let refnow = 0
let outinow = 0
let vknow = 0
let offsetindex = 0
let offsetnow = 0
compose offsetvalues values 0 1 2
let offsetvalues[0] = 0
let offsetvalues[1] = -0.15
let offsetvalues[2] = 0.15
.endc

* nominal sensor, then -150 and +150 mV
.include drift_trim.sp
.include drift_trim.sp
.include drift_trim.sp
.end
