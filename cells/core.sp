*------------------------------------------------------------------------------
* core.sp  Complementary readout core with its references
*------------------------------------------------------------------------------
.subckt core node outi vdsref iref vbias vdd vss

* readout devices
xm1    vdd   vbias node vss  sg13_hv_nmos w=2.2u l=4u        $ about 3.3 uA at Vgs 1.15 V with body effect, sets the NODE pole
xm2    node  vgp   outi outi sg13_hv_pmos w=2.4u l=2u ng=3   $ own n-well on OUTI, about 18 uA at Vsg 1.7 V, gm/Id 1.9
xkeep  node  vk    outi vss  sg13_hv_nmos w=8u   l=0.5u ng=2 $ off above OUTI 0.35 V, takes 26 uA at code 0, pH 10

* reference divider from VBIAS
* 43 units of 8.02 um, 2 uA chain, 400 k. The layout interleaves the units of
* the four legs, so the taps are ratios of unit counts.
xr1_1  vbias  r1_1   vss   rhigh w=0.5u l=8.02u        $ 18 units, VK 1.10 V at VBIAS 1.90 V
xr1_2  r1_1   r1_2   vss   rhigh w=0.5u l=8.02u
xr1_3  r1_2   r1_3   vss   rhigh w=0.5u l=8.02u
xr1_4  r1_3   r1_4   vss   rhigh w=0.5u l=8.02u
xr1_5  r1_4   r1_5   vss   rhigh w=0.5u l=8.02u
xr1_6  r1_5   r1_6   vss   rhigh w=0.5u l=8.02u
xr1_7  r1_6   r1_7   vss   rhigh w=0.5u l=8.02u
xr1_8  r1_7   r1_8   vss   rhigh w=0.5u l=8.02u
xr1_9  r1_8   r1_9   vss   rhigh w=0.5u l=8.02u
xr1_10 r1_9   r1_10  vss   rhigh w=0.5u l=8.02u
xr1_11 r1_10  r1_11  vss   rhigh w=0.5u l=8.02u
xr1_12 r1_11  r1_12  vss   rhigh w=0.5u l=8.02u
xr1_13 r1_12  r1_13  vss   rhigh w=0.5u l=8.02u
xr1_14 r1_13  r1_14  vss   rhigh w=0.5u l=8.02u
xr1_15 r1_14  r1_15  vss   rhigh w=0.5u l=8.02u
xr1_16 r1_15  r1_16  vss   rhigh w=0.5u l=8.02u
xr1_17 r1_16  r1_17  vss   rhigh w=0.5u l=8.02u
xr1_18 r1_17  vk     vss   rhigh w=0.5u l=8.02u
xr2_1  vk     r2_1   vss   rhigh w=0.5u l=8.02u        $ 3 units, VRG 0.972 V, the sensor gate at pH 7
xr2_2  r2_1   r2_2   vss   rhigh w=0.5u l=8.02u
xr2_3  r2_2   vrg    vss   rhigh w=0.5u l=8.02u
xr3_1  vrg    r3_1   vss   rhigh w=0.5u l=8.02u        $ 5 units, VDSREF 0.75 V
xr3_2  r3_1   r3_2   vss   rhigh w=0.5u l=8.02u
xr3_3  r3_2   r3_3   vss   rhigh w=0.5u l=8.02u
xr3_4  r3_3   r3_4   vss   rhigh w=0.5u l=8.02u
xr3_5  r3_4   vdsref vss   rhigh w=0.5u l=8.02u
xr4_1  vdsref r4_1   vss   rhigh w=0.5u l=8.02u        $ 17 units
xr4_2  r4_1   r4_2   vss   rhigh w=0.5u l=8.02u
xr4_3  r4_2   r4_3   vss   rhigh w=0.5u l=8.02u
xr4_4  r4_3   r4_4   vss   rhigh w=0.5u l=8.02u
xr4_5  r4_4   r4_5   vss   rhigh w=0.5u l=8.02u
xr4_6  r4_5   r4_6   vss   rhigh w=0.5u l=8.02u
xr4_7  r4_6   r4_7   vss   rhigh w=0.5u l=8.02u
xr4_8  r4_7   r4_8   vss   rhigh w=0.5u l=8.02u
xr4_9  r4_8   r4_9   vss   rhigh w=0.5u l=8.02u
xr4_10 r4_9   r4_10  vss   rhigh w=0.5u l=8.02u
xr4_11 r4_10  r4_11  vss   rhigh w=0.5u l=8.02u
xr4_12 r4_11  r4_12  vss   rhigh w=0.5u l=8.02u
xr4_13 r4_12  r4_13  vss   rhigh w=0.5u l=8.02u
xr4_14 r4_13  r4_14  vss   rhigh w=0.5u l=8.02u
xr4_15 r4_14  r4_15  vss   rhigh w=0.5u l=8.02u
xr4_16 r4_15  r4_16  vss   rhigh w=0.5u l=8.02u
xr4_17 r4_16  vss    vss   rhigh w=0.5u l=8.02u

* sensor replica at a quarter of the site current
xmr    z     vrg   vss  vss  sg13_hv_nmos w=1.5u l=2u        $ same L and density as the 6u/2u site, Vds near VDSREF
xmpa1  z     z     vbias vbias sg13_hv_pmos w=2u l=2u        $ Vsg about 1.0 V keeps the replica drain near 0.9 V
xmpa2  z     z     vbias vbias sg13_hv_pmos w=2u l=2u
xmpb1  w     z     vbias vbias sg13_hv_pmos w=2u l=2u
xmpb2  w     z     vbias vbias sg13_hv_pmos w=2u l=2u
xmnd1  w     w     vss  vss  sg13_hv_nmos w=2u   l=2u        $ low overdrive so the copy stays saturated at VGP
xmnd2  w     w     vss  vss  sg13_hv_nmos w=2u   l=2u
xmne1  vgp   w     vss  vss  sg13_hv_nmos w=2u   l=2u
xmne2  vgp   w     vss  vss  sg13_hv_nmos w=2u   l=2u

* VGP from a copy of one M2 finger
xmpr   vgp   vgp   vbias vbias sg13_hv_pmos w=0.8u l=2u      $ a third of M2, sets V7 2.00 V where C is 16 % of the site current

* DAC reference, a copy of the replica current
xmpc1  iref  z     vbias vbias sg13_hv_pmos w=2.75u l=2u     $ 6.9 uA, I_LSB an eighth, +-180 mV at ss_cold and VBIAS 1.881 V
xmpc2  iref  z     vbias vbias sg13_hv_pmos w=2.75u l=2u
.ends core
