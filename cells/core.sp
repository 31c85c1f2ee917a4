*------------------------------------------------------------------------------
* core.sp  Complementary readout core with its references
*------------------------------------------------------------------------------
.subckt core node outi vdsref vk iref vbias vdd vss

* M1 with its source resistor
* The rhigh resistor gives M1 about the site's temperature coefficient, so its
* share of the site current holds from 0 to 85 C and a 27 C trim keeps its C.
* It also lowers the VBIAS coefficient of M1 from 2.7 to 2.0 % per 10 mV.
xm1    vdd   vbias m1s  vss  sg13_hv_nmos w=2.4u  l=4u          $ 14 to 15 % of the site current at every corner
xrm1   m1s   node  vss  rhigh w=0.5e-6 l=12e-6                 $ about 0.1 V drop

* readout devices
xm2_1  node  vgp   outi outi sg13_hv_pmos w=0.6u  l=4u          $ eight copy units, own n-well on OUTI, Vsg about 1.62 V at V7
xm2_2  node  vgp   outi outi sg13_hv_pmos w=0.6u  l=4u
xm2_3  node  vgp   outi outi sg13_hv_pmos w=0.6u  l=4u
xm2_4  node  vgp   outi outi sg13_hv_pmos w=0.6u  l=4u
xm2_5  node  vgp   outi outi sg13_hv_pmos w=0.6u  l=4u
xm2_6  node  vgp   outi outi sg13_hv_pmos w=0.6u  l=4u
xm2_7  node  vgp   outi outi sg13_hv_pmos w=0.6u  l=4u
xm2_8  node  vgp   outi outi sg13_hv_pmos w=0.6u  l=4u
xkeep  node  vk    outi vss  sg13_hv_nmos w=8u    l=0.5u        $ off above OUTI 0.35 V, takes the current at code 0, pH 10

* reference divider from VBIAS, about 2.1 uA
* Part of the VRG-VDSREF leg is rppd so that VRG rises with temperature by
* the pH-7 term of the surface potential (+88 uV/K). The rppd share also
* sets how VRG moves with the resistor corner, so change both together.
xr1    vbias vh    vss  rhigh w=0.5e-6 l=122.2e-6              $ VH 1.30 V
xr1b   vh    vk    vss  rhigh w=0.5e-6 l=34.9e-6               $ VK 1.10 V at VBIAS 2.00 V
xr2    vk    vrg   vss  rhigh w=0.5e-6 l=22.34e-6              $ VRG 0.9716 V, the sensor gate at pH 7 and 27 C
xr3    vrg   vtc   vss  rhigh w=0.5e-6 l=34.8e-6
xr3t   vtc   vdsref vss rppd  w=0.5e-6 l=24e-6                 $ 12.5 k, +170 ppm/K against -2300 ppm/K
xr4    vdsref vss  vss  rhigh w=0.5e-6 l=130.9e-6              $ VDSREF 0.75 V

* sensor replica
* W equals the site's, because a narrower replica moves its ratio to the
* site by 4 % over the corners. The drain sits at 0.96 V at every corner,
* a fixed 0.4 % against a drain at VDSREF, taken up in L.
xmr    z     vrg   vss   vss   sg13_hv_nmos w=6u   l=7.79u        $ centres the trim step on the least-bow code

* replica mirror, 2 to 5 into the VGP branch
xmpa_1 z     z     vbias vbias sg13_hv_pmos w=2u   l=4u          $ five units, Vsg about 1.04 V
xmpa_2 z     z     vbias vbias sg13_hv_pmos w=2u   l=4u
xmpa_3 z     z     vbias vbias sg13_hv_pmos w=2u   l=4u
xmpa_4 z     z     vbias vbias sg13_hv_pmos w=2u   l=4u
xmpa_5 z     z     vbias vbias sg13_hv_pmos w=2u   l=4u
xmpb_1 w     z     vbias vbias sg13_hv_pmos w=2u   l=4u          $ two units
xmpb_2 w     z     vbias vbias sg13_hv_pmos w=2u   l=4u
xmnd_1 w     w     vss   vss   sg13_hv_nmos w=12u  l=4u          $ long, so the 0.4 V Vds step to VGP costs 0.3 %
xmnd_2 w     w     vss   vss   sg13_hv_nmos w=12u  l=4u
xmnd_3 w     w     vss   vss   sg13_hv_nmos w=12u  l=4u
xmnd_4 w     w     vss   vss   sg13_hv_nmos w=12u  l=4u
xmne_1 vgp   w     vss   vss   sg13_hv_nmos w=12u  l=4u          $ weak inversion, saturated down to VGP 0.17 V
xmne_2 vgp   w     vss   vss   sg13_hv_nmos w=12u  l=4u
xmne_3 vgp   w     vss   vss   sg13_hv_nmos w=12u  l=4u
xmne_4 vgp   w     vss   vss   sg13_hv_nmos w=12u  l=4u

* VGP from one copy unit of M2
* The copy's source is on VBIAS and M2's is on OUTI, which the trim brings
* to VBIAS at pH 7, so both run at one source-gate voltage there.
xmpr   vgp   vgp   vbias vbias sg13_hv_pmos w=0.6u  l=4u          $ M2 carries eight times its current at V7

* DAC reference
* A replica at 0.6 V overdrive changes by -16 % and +12 % over the corners,
* close to the site's transconductance, so the trim range in millivolts of
* sensor offset holds at every corner. A copy of the replica current would
* change by -29 % and +38 %.
xmrd   zd    vh    vss   vss   sg13_hv_nmos w=6u   l=25.7u        $ 5.8 uA, I_LSB an eighth
xmpd_1 zd    zd    vbias vbias sg13_hv_pmos w=2u   l=4u          $ five units
xmpd_2 zd    zd    vbias vbias sg13_hv_pmos w=2u   l=4u
xmpd_3 zd    zd    vbias vbias sg13_hv_pmos w=2u   l=4u
xmpd_4 zd    zd    vbias vbias sg13_hv_pmos w=2u   l=4u
xmpd_5 zd    zd    vbias vbias sg13_hv_pmos w=2u   l=4u
xmpe_1 iref  zd    vbias vbias sg13_hv_pmos w=2u   l=4u          $ five units
xmpe_2 iref  zd    vbias vbias sg13_hv_pmos w=2u   l=4u
xmpe_3 iref  zd    vbias vbias sg13_hv_pmos w=2u   l=4u
xmpe_4 iref  zd    vbias vbias sg13_hv_pmos w=2u   l=4u
xmpe_5 iref  zd    vbias vbias sg13_hv_pmos w=2u   l=4u
.ends core
