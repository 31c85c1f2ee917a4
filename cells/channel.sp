*------------------------------------------------------------------------------
* channel.sp  pH readout channel top level
*------------------------------------------------------------------------------
.include ls_up.sp
.include mux4.sp
.include readout.sp
.include dac6.sp
.include comp.sp
.include esd_out.sp

.subckt channel s0 s1 s2 s3 out tgt vbias sel0 sel1 d0 d1 d2 d3 d4 d5 cmp_ck cmp_q vdd vddd vss

* blocks
xmux   s0 s1 s2 s3 node sel0 sel1 vdd vddd vss mux4
xread  node node outi iref vbias vdd vss readout
xdac   node d0 d1 d2 d3 d4 d5 iref vdd vddd vss dac6
xcomp  outi tgt cmp_ck cmp_q vdd vddd vss comp
xesd   outi out vdd vss esd_out

* estimated wire loads
xwnode node vss cparasitic c=40f                         $ mux, DAC and core, about 150 um of Metal2
xwouti outi vss cparasitic c=60f                         $ OTA to pad resistor and comparator
xwiref iref vss cparasitic c=15f
.ends channel
