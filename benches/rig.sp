*------------------------------------------------------------------------------
* rig.sp  Sensor sites, tester and supplies around the channel
*------------------------------------------------------------------------------
.include ../cells/channel.sp
.include sources.sp

* channel and pad load
xch    s0 s1 s2 s3 out tgt vbias sel0 sel1 d0 d1 d2 d3 d4 d5 cmp_ck cmp_q vdd vddd 0 channel
cpad   out   0     10p
cq     cmp_q 0     20f
