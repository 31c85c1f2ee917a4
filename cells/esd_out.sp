*------------------------------------------------------------------------------
* esd_out.sp  Output pad series resistor and clamps
*------------------------------------------------------------------------------
.subckt esd_out outi pad vdd vss

* series resistor, 7 ohm/sq x 70 sq = 0.49 kohm
xrser  outi  pad  vss       rsil w=2u l=141u                 $ 2 um wide for the discharge current

* clamps, gates tied off
* L is 1 um rather than minimum because the PMOS channel leaks 0.64 nA at
* 0.6 um at 3.6 V, 85 C, ff against a 1 nA pad limit. The drain diodes
* carry the discharge.
xcln   pad   vss  vss  vss  sg13_hv_nmos w=100u l=1u ng=10
xclp   pad   vdd  vdd  vdd  sg13_hv_pmos w=100u l=1u ng=10
.ends esd_out
