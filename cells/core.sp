*------------------------------------------------------------------------------
* core.sp  Complementary readout core with its references
*------------------------------------------------------------------------------
.subckt core node outi vdsref iref vbias vdd vss

* readout devices
xm1    vdd   vbias node vss  sg13_hv_nmos w=2.2u l=4u    $ about 3.3 uA at Vgs 1.15 V with body effect, sets the NODE pole
xm2    node  vgp   outi outi sg13_hv_pmos w=2.4u l=2u    $ own n-well on OUTI, about 18 uA at Vsg 1.7 V, gm/Id 1.9
xkeep  node  vk    outi vss  sg13_hv_nmos w=8u   l=0.5u  $ off above OUTI 0.35 V, takes 26 uA at code 0, pH 10

* reference divider from VBIAS
xr1    vbias vk    vss rhigh w=0.5e-6 l=147e-6           $ 2 uA chain, 400 k
xr2    vk    vrg   vss rhigh w=0.5e-6 l=23.5e-6          $ VK 1.10 V at VBIAS 1.90 V
xr3    vrg   vdsref vss rhigh w=0.5e-6 l=40.8e-6         $ VRG 0.972 V, the sensor gate at pH 7
xr4    vdsref vss  vss rhigh w=0.5e-6 l=137.8e-6         $ VDSREF 0.75 V

* sensor replica at a quarter of the site current
xmr    z     vrg   vss  vss  sg13_hv_nmos w=1.5u l=2u    $ same L and density as the 6u/2u site, Vds near VDSREF
xmpa   z     z     vbias vbias sg13_hv_pmos w=4u l=2u    $ Vsg about 1.0 V keeps the replica drain near 0.9 V
xmpb   w     z     vbias vbias sg13_hv_pmos w=4u l=2u
xmnd   w     w     vss  vss  sg13_hv_nmos w=4u   l=2u    $ low overdrive so the copy stays saturated at VGP
xmne   vgp   w     vss  vss  sg13_hv_nmos w=4u   l=2u

* VGP from a scaled copy of M2
xmpr   vgp   vgp   vbias vbias sg13_hv_pmos w=0.82u l=2u $ sets V7 2.00 V where C is 16 % of the site current, the least bow

* DAC reference, a copy of the replica current
xmpc   iref  z     vbias vbias sg13_hv_pmos w=5.5u l=2u  $ 6.9 uA, I_LSB an eighth, +-180 mV at ss_cold and VBIAS 1.881 V
.ends core
