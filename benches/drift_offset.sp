*------------------------------------------------------------------------------
* drift_offset.sp  Trim and grid of one offset sensor
*------------------------------------------------------------------------------
* Each inclusion takes the next offset, -150 mV and then +150 mV.

.control
let offsetnow = offsetvalues[offsetindex]
if offsetindex = 0
  set offsetlabel = m150
  set offsetfile = drift_grid_m150.dat
else
  set offsetlabel = p150
  set offsetfile = drift_grid_p150.dat
end
alterparam voff = $&offsetnow
alterparam vdd = 3.3
reset
option temp=27
.endc

.include trim.sp

.control
echo "code_$offsetlabel $&trimcode" >> drift.dat
echo "vdd temp out node vdsref outi" > $offsetfile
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
    echo "$supply $celsius $&outnow $&nodenow $&refnow $&outinow" >> $offsetfile
  end
end
let offsetindex = offsetindex + 1
.endc
