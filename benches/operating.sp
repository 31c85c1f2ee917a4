operating: core ratios, C and saturation margins of the trimmed readout
*------------------------------------------------------------------------------
* operating.sp  Trimmed operating point of core and OTA
*------------------------------------------------------------------------------
* Device currents and saturation voltages are read by name, so the core and
* the OTA are placed here from their schematics, wired as inside readout.

.include ../cells/ls_up.sp
.include ../cells/mux4.sp
.include ../cells/core.sp
.include ../cells/ota.sp
.include ../cells/dac6.sp
.include ../cells/comp.sp
.include ../cells/esd_out.sp
.include sources.sp

* channel blocks
xmux   s0 s1 s2 s3 node sel0 sel1 vdd vddd 0 mux4
xcore  node outi vdsref vk iref vbias vdd 0 core
xota   vdsref node outi vbias vdd 0 ota
xdac   node d0 d1 d2 d3 d4 d5 iref vdd vddd 0 dac6
xcomp  outi tgt cmp_ck cmp_q vdd vddd 0 comp
xesd   outi out vdd 0 esd_out
xwnode node 0 cparasitic c=40f
xwouti outi 0 cparasitic c=60f
xwiref iref 0 cparasitic c=15f
cpad   out   0     10p
cq     cmp_q 0     20f

.control
set wr_singlescale
set wr_vecnames
let devvds = 0
let devvdss = 0
.endc

.include trim.sp

.control
op
let isite = @n.xs0.xsite.nsg13_hv_nmos[ids]
let irep = @n.xcore.xmr.nsg13_hv_nmos[ids]
let icopy = @n.xcore.xmpr.nsg13_hv_pmos[ids]
let im2 = @n.xcore.xm2_1.nsg13_hv_pmos[ids] + @n.xcore.xm2_2.nsg13_hv_pmos[ids] + @n.xcore.xm2_3.nsg13_hv_pmos[ids] + @n.xcore.xm2_4.nsg13_hv_pmos[ids]
let im2 = im2 + @n.xcore.xm2_5.nsg13_hv_pmos[ids] + @n.xcore.xm2_6.nsg13_hv_pmos[ids] + @n.xcore.xm2_7.nsg13_hv_pmos[ids] + @n.xcore.xm2_8.nsg13_hv_pmos[ids]
let nodenow = v(node)
let refnow = v(vdsref)
let outinow = v(outi)
let vknow = v(vk)
let vddnow = v(vdd)
echo "code $&trimcode" > operating.dat
echo "isite $&isite" >> operating.dat
echo "irep $&irep" >> operating.dat
echo "icopy $&icopy" >> operating.dat
echo "im2 $&im2" >> operating.dat
echo "node $&nodenow" >> operating.dat
echo "vdsref $&refnow" >> operating.dat
echo "outi $&outinow" >> operating.dat
echo "vk $&vknow" >> operating.dat
echo "vdd $&vddnow" >> operating.dat

* saturation margins at pH 4, 7 and 10
* The keeper is left out, because it is off by design wherever the loop
* regulates.
echo "ph device vds vdss" > operating_margins.dat
foreach acidity 4 7 10
  alterparam ph0 = $acidity
  reset
  op
  foreach device xm1 xmr xmnd_1 xmne_1 xmrd
    set probevds = "@n.xcore.{$device}.nsg13_hv_nmos[vds]"
    set probevdss = "@n.xcore.{$device}.nsg13_hv_nmos[vdss]"
    let devvds = $probevds
    let devvdss = $probevdss
    echo "$acidity core.$device $&devvds $&devvdss" >> operating_margins.dat
  end
  foreach device xm2_1 xmpa_1 xmpb_1 xmpr xmpd_1 xmpe_1
    set probevds = "@n.xcore.{$device}.nsg13_hv_pmos[vds]"
    set probevdss = "@n.xcore.{$device}.nsg13_hv_pmos[vdss]"
    let devvds = $probevds
    let devvdss = $probevdss
    echo "$acidity core.$device $&devvds $&devvdss" >> operating_margins.dat
  end
  foreach device xmnb xmnt xmno xmla_1 xmlb_1 xmcs
    set probevds = "@n.xota.{$device}.nsg13_hv_nmos[vds]"
    set probevdss = "@n.xota.{$device}.nsg13_hv_nmos[vdss]"
    let devvds = $probevds
    let devvdss = $probevdss
    echo "$acidity ota.$device $&devvds $&devvdss" >> operating_margins.dat
  end
  foreach device xmpbd xmpbo xmpt1 xmpt2 xmia_1 xmib_1 xmps
    set probevds = "@n.xota.{$device}.nsg13_hv_pmos[vds]"
    set probevdss = "@n.xota.{$device}.nsg13_hv_pmos[vdss]"
    let devvds = $probevds
    let devvdss = $probevdss
    echo "$acidity ota.$device $&devvds $&devvdss" >> operating_margins.dat
  end
end

* short transfer for the sampled rows
alterparam ph0 = 7
reset
dc vph0 4 10 0.25
wrdata operating_sweep.txt v(out) v(xs0.gs) v(node) v(vdsref) v(outi) v(vdd) v(vk)
.endc
.end
