*------------------------------------------------------------------------------
* ota.sp  Two-stage Miller OTA for the readout loop
*------------------------------------------------------------------------------
.subckt ota inp inn out vbias vdd vss

* bias from VBIAS
xrb    vbias nb    vss rppd w=0.5e-6 l=400e-6            $ 205 k, 5 uA with Vgs near 0.87 V
xmnb   nb    nb    vss  vss  sg13_hv_nmos w=2u  l=2u
xmnt   pb    nb    vss  vss  sg13_hv_nmos w=2u  l=2u
xmpbd  pb    pb    vdd  vdd  sg13_hv_pmos w=4u  l=1u

* input pair, degenerated to set a low Gm
xmpt1  sa    pb    vdd  vdd  sg13_hv_pmos w=4u  l=1u     $ 5 uA each side
xmpt2  sb    pb    vdd  vdd  sg13_hv_pmos w=4u  l=1u
xrdeg  sa    sb    vss rhigh w=0.5e-6 l=120e-6           $ 330 k, Gm about 5.5 uS, linear over +-0.8 V
xmia1  xa    inn   sa   sa   sg13_hv_pmos w=2u  l=2u     $ two units a side, common centroid
xmia2  xa    inn   sa   sa   sg13_hv_pmos w=2u  l=2u
xmib1  x1    inp   sb   sb   sg13_hv_pmos w=2u  l=2u
xmib2  x1    inp   sb   sb   sg13_hv_pmos w=2u  l=2u

* mirror load
xmla1  xa    xa    vss  vss  sg13_hv_nmos w=1u  l=4u
xmla2  xa    xa    vss  vss  sg13_hv_nmos w=1u  l=4u
xmlb1  x1    xa    vss  vss  sg13_hv_nmos w=1u  l=4u
xmlb2  x1    xa    vss  vss  sg13_hv_nmos w=1u  l=4u

* second stage
xmcs   out   x1    vss  vss  sg13_hv_nmos w=20u l=4u ng=5 $ 10x the load device, about 50 uA
xmps   out   pb    vdd  vdd  sg13_hv_pmos w=56u l=1u ng=14 $ 70 uA class-A source, Vov near 0.25 V for OUTI up to 2.7 V

* Miller compensation
xrz    x1    xc    vss rppd w=0.5e-6 l=5e-6              $ about 2.6 k, zero pushed past the crossover
xcc    xc    out   cap_cmim w=70e-6 l=70e-6              $ about 7.5 pF
.ends ota
