model_site: ISFET site current against its gate for the channel model
*------------------------------------------------------------------------------
* model_site.sp  Site current with the drain at the readout's VDSREF
*------------------------------------------------------------------------------
* The gate is swept through the sensor offset at the point of zero charge,
* from 0.75 to 1.20 V. That covers pH 4 to 10 of the nominal sensor from 0 to
* 85 C and pH 7 of sensors with offsets up to +-150 mV. vdsref_v is the
* readout's VDSREF at this corner, set by the model bench.

.include isfet.sp

.param vref_v=0.945

vref   vref  0     {vref_v}
vph    phn   0     7.5
voff   voff  0     0
vdrain drain 0     {vdsref_v}
xsite  drain vref  phn  voff 0 isfet

.control
set wr_singlescale
set wr_vecnames
op
let vref = v(vref)
let drain = v(drain)
echo "vref $&vref" > model_site.dat
echo "drain $&drain" >> model_site.dat
dc voff -0.255 0.195 0.005
let gate = v(xsite.gs)
let isite = -i(vdrain)
wrdata model_site.txt gate isite
.endc
.end
