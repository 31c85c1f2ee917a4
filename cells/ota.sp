*------------------------------------------------------------------------------
* ota.sp  Two-stage Miller OTA for the readout loop
*------------------------------------------------------------------------------
.subckt ota inp inn out vbias vdd vss

* bias from VBIAS
xrb    vbias nb    vss  rppd         w=0.5e-6 l=440e-6    $ 225 k, 5 uA at VBIAS 2.00 V with Vgs near 0.87 V
xmnb   nb    nb    vss  vss  sg13_hv_nmos w=2u  l=2u
xmnt   pb    nb    vss  vss  sg13_hv_nmos w=2u  l=2u
xmpbd  pb    pb    vdd  vdd  sg13_hv_pmos w=10u l=21u       $ tail density, 0.8 V overdrive
xmno   po    nb    vss  vss  sg13_hv_nmos w=2u  l=2u
xmpbo  po    po    vdd  vdd  sg13_hv_pmos w=4u  l=1u        $ output source density

* input pair, degenerated to set a low Gm
* The tail and load mismatch appear at the input divided by Gm, about
* 5.5 uS, so those devices run at high overdrive with large areas (input
* offset sigma about 2.7 mV against 20 mV with 4u/1u tails and 2u/4u loads).
xmpt1  sa    pb    vdd  vdd  sg13_hv_pmos w=10u l=21u       $ 5 uA each side
xmpt2  sb    pb    vdd  vdd  sg13_hv_pmos w=10u l=21u
xrdeg  sa    sb    vss  rhigh        w=0.5e-6 l=120e-6    $ 330 k, Gm about 5.5 uS, linear over +-0.8 V
xmia_1 xa    inn   sa   sa   sg13_hv_pmos w=4u  l=4u        $ two units a side, common centroid
xmia_2 xa    inn   sa   sa   sg13_hv_pmos w=4u  l=4u
xmib_1 x1    inp   sb   sb   sg13_hv_pmos w=4u  l=4u
xmib_2 x1    inp   sb   sb   sg13_hv_pmos w=4u  l=4u

* mirror load
* Vgs stays near 1.15 V at ff, 85 C, so the pair keeps its drain-source
* voltage there.
xmla_1 xa    xa    vss  vss  sg13_hv_nmos w=8u  l=40u       $ two units a side, 0.55 V overdrive
xmla_2 xa    xa    vss  vss  sg13_hv_nmos w=8u  l=40u
xmlb_1 x1    xa    vss  vss  sg13_hv_nmos w=8u  l=40u
xmlb_2 x1    xa    vss  vss  sg13_hv_nmos w=8u  l=40u

* second stage
xmcs   out   x1    vss  vss  sg13_hv_nmos w=20u l=4u        $ about 50 uA
xmps   out   po    vdd  vdd  sg13_hv_pmos w=56u l=1u        $ 70 uA class-A source, Vov near 0.25 V for OUTI up to 2.7 V

* Miller compensation
xrz    x1    xc    vss  rppd         w=0.5e-6 l=5e-6      $ about 2.6 k, zero pushed past the crossover
xcc    xc    out   cap_cmim          w=70e-6  l=70e-6     $ about 7.5 pF
.ends ota
