transfer27: nonlinearity of the nominal sensor trimmed at 27 C and 3.3 V, read at the corner
*------------------------------------------------------------------------------
* transfer27.sp  Tester trim at 27 C, transfer at the corner
*------------------------------------------------------------------------------
.include rig.sp

* corner temperature probe
btemp  tcorner 0     v = temper
rtemp  tcorner 0     1meg

.control
set wr_singlescale
set wr_vecnames

* corner condition
* Shell variables, because vectors of this plot are gone after the trim.
op
let vddnow = v(vdd)
let vdddnow = v(vddd)
let tempnow = v(tcorner)
set vddcorner = $&vddnow
set vdddcorner = $&vdddnow
set tempcorner = $&tempnow
setplot const

* tester trim, VBIAS as in use
alterparam vdd = 3.3
alterparam vddd = 1.2
reset
set trimtemp = 27
.endc

.include trim.sp

.control
alterparam vdd = $vddcorner
alterparam vddd = $vdddcorner
unset trimtemp
reset
dc vph0 4 10 0.1
wrdata transfer27.txt v(out) v(xs0.gs) v(xch.node) v(xch.xread.vdsref) v(xch.outi) v(vdd) v(xch.xread.vk)
echo "code $&trimcode" > transfer27.dat
echo "temp $tempcorner" >> transfer27.dat
echo "vdd $vddcorner" >> transfer27.dat
.endc
.end
