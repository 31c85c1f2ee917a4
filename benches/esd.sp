esd_out pad leakage and series resistance
*------------------------------------------------------------------------------
* esd.sp  Output pad leakage and series resistance
*------------------------------------------------------------------------------
.include ../cells/esd_out.sp

* supplies, clamp rails apart so that each clamp current is seen
vdd    vdd    0 {vdd}
vclp   vddc   0 {vdd}
vcln   vssc   0 0

* leakage: OUTI swept, pad on its 10 pF load
vouti  src    0 dc 1.2
rsrc   src    outi 100
x1     outi   pad  vddc vssc esd_out
cpad   pad    0 10p

* resistance: pad held by the tester, OUTI 10 mV above it
vtest  padt   0 dc 1.9
vstep  outit  padt dc 10m
x2     outit  padt vdd 0 esd_out

.control
let leak_na      = 999
let leak_hot_na  = 999
let r_ohm        = 0
let leak         = 1e-6
let leak_hot     = 1e-6

* Both clamp currents are added, so a pull-down leak cannot hide behind an
* equal pull-up leak.
dc vouti 1.2 2.65 0.05
let clamp = abs(i(vcln)) + abs(i(vclp))
meas dc leak max clamp
let leak_na = leak * 1e9
let r_ohm = 0.01 / abs(i(vstep)[0])

* again at 85 C, the leakage limit's temperature
option temp=85
dc vouti 1.2 2.65 0.05
let clamp = abs(i(vcln)) + abs(i(vclp))
meas dc leak_hot max clamp
let leak_hot_na = leak_hot * 1e9

print leak_na leak_hot_na r_ohm
.endc
.end
