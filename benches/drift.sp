drift: pH-7 output over supply and temperature after a 27 C trim
*------------------------------------------------------------------------------
* drift.sp  Trim at 27 C and 3.3 V, then the 3 x 3 grid
*------------------------------------------------------------------------------
.include rig.sp

.control
set wr_singlescale
set wr_vecnames
alterparam vdd = 3.3
reset
option temp=27
let outnow = 0
let nodenow = 0
let refnow = 0
let outinow = 0
let offsetindex = 0
let offsetnow = 0
compose offsetvalues values -0.15 0.15
.endc

* nominal sensor
.include trim.sp
.control
dc vph0 4 10 6
wrdata drift_sens.txt v(out) v(xs0.gs) v(xch.node) v(xch.xread.vdsref) v(xch.outi) v(vdd)
echo "code $&trimcode" > drift.dat
echo "vdd temp out node vdsref outi" > drift_grid.dat
foreach supply 3.0 3.3 3.6
  foreach celsius 0 27 85
    alterparam vdd = $supply
    reset
    option temp=$celsius
    op
    let outnow = v(out)
    let nodenow = v(xch.node)
    let refnow = v(xch.xread.vdsref)
    let outinow = v(xch.outi)
    echo "$supply $celsius $&outnow $&nodenow $&refnow $&outinow" >> drift_grid.dat
  end
end
.endc

* offset sensors, trimmed the same way
.include drift_offset.sp
.include drift_offset.sp
.end
