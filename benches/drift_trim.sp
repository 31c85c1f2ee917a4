*------------------------------------------------------------------------------
* drift_trim.sp  Trim and grid of one sensor offset
*------------------------------------------------------------------------------
* Each inclusion takes the next offset: the nominal sensor, -150 mV, +150 mV.

.control
let offsetnow = offsetvalues[offsetindex]
alterparam voff = $&offsetnow
alterparam vdd = 3.3
reset
set trimtemp = 27
.endc

.include trim.sp

.control
if offsetindex = 0
  set gridfile = drift_grid.dat
  dc vph0 4 10 6
  wrdata drift_sens.txt v(out) v(xs0.gs) v(xch.node) v(xch.xread.vdsref) v(xch.outi) v(vdd) v(xch.xread.vk)
  echo "code $&trimcode" > drift.dat
else
  if offsetindex = 1
    set gridfile = drift_grid_m150.dat
    echo "code_m150 $&trimcode" >> drift.dat
  else
    set gridfile = drift_grid_p150.dat
    echo "code_p150 $&trimcode" >> drift.dat
  end
end

echo "vdd temp out node vdsref outi vk" > $gridfile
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
    let vknow = v(xch.xread.vk)
    echo "$supply $celsius $&outnow $&nodenow $&refnow $&outinow $&vknow" >> $gridfile
  end
end
let offsetindex = offsetindex + 1
.endc
