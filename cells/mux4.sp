*------------------------------------------------------------------------------
* mux4.sp  Four-site ISFET drain selector
*------------------------------------------------------------------------------
.subckt mux4 s0 s1 s2 s3 node sel0 sel1 vdd vddd vss

* select lines up to VDD
xls0   sel0  a0   a0b   vdd vddd vss ls_up
xls1   sel1  a1   a1b   vdd vddd vss ls_up

* decoder with break before make
* A site is enabled only once its select pattern is present and the other
* three enables have fallen, so two sites never share NODE, even briefly.
xnor0  en0  a0   a1   en1  en2  en3  vdd vss nor5
xnor1  en1  a0b  a1   en0  en2  en3  vdd vss nor5
xnor2  en2  a0   a1b  en0  en1  en3  vdd vss nor5
xnor3  en3  a0b  a1b  en0  en1  en2  vdd vss nor5

* gate drive for the PMOS halves
xi0p   en0b en0  vdd  vdd  sg13_hv_pmos w=1u   l=0.45u
xi0n   en0b en0  vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xi1p   en1b en1  vdd  vdd  sg13_hv_pmos w=1u   l=0.45u
xi1n   en1b en1  vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xi2p   en2b en2  vdd  vdd  sg13_hv_pmos w=1u   l=0.45u
xi2n   en2b en2  vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xi3p   en3b en3  vdd  vdd  sg13_hv_pmos w=1u   l=0.45u
xi3n   en3b en3  vss  vss  sg13_hv_nmos w=0.5u l=0.45u

* transmission gates
* Near 0.75 V the NMOS carries the current (Vov about 1.5 V at VDD 3.0 V,
* ss, 0 C), so it sets Ron. The PMOS only helps above about 1.5 V.
xtn0   s0   en0  node vss  sg13_hv_nmos w=12u l=0.45u ng=2  $ about 250 ohm at 0.8 V, ss_cold
xtp0   s0   en0b node vdd  sg13_hv_pmos w=6u  l=0.4u  ng=2
xtn1   s1   en1  node vss  sg13_hv_nmos w=12u l=0.45u ng=2
xtp1   s1   en1b node vdd  sg13_hv_pmos w=6u  l=0.4u  ng=2
xtn2   s2   en2  node vss  sg13_hv_nmos w=12u l=0.45u ng=2
xtp2   s2   en2b node vdd  sg13_hv_pmos w=6u  l=0.4u  ng=2
xtn3   s3   en3  node vss  sg13_hv_nmos w=12u l=0.45u ng=2
xtp3   s3   en3b node vdd  sg13_hv_pmos w=6u  l=0.4u  ng=2
.ends mux4

*------------------------------------------------------------------------------
* five-input NOR on VDD
*------------------------------------------------------------------------------
.subckt nor5 y a b c d e vdd vss
xpa    pa   a    vdd  vdd  sg13_hv_pmos w=3u   l=0.4u   $ five in series, wide for a fall-rise ratio near 1
xpb    pb   b    pa   vdd  sg13_hv_pmos w=3u   l=0.4u
xpc    pc   c    pb   vdd  sg13_hv_pmos w=3u   l=0.4u
xpd    pd   d    pc   vdd  sg13_hv_pmos w=3u   l=0.4u
xpe    y    e    pd   vdd  sg13_hv_pmos w=3u   l=0.4u
xna    y    a    vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xnb    y    b    vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xnc    y    c    vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xnd    y    d    vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xne    y    e    vss  vss  sg13_hv_nmos w=0.5u l=0.45u
.ends nor5
