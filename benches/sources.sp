*------------------------------------------------------------------------------
* sources.sp  Sensor sites, tester pins and supplies
*------------------------------------------------------------------------------
.include isfet.sp

.param code=38 sel=0 ph0=7 ph1=7 ph2=7 ph3=7 voff=0
.param selnext=0 tswitch=1 tback=2
.param vbias_v=2.0 vref_v=0.945 v7=2.0 halflsb=0.009

* supplies and bias reference
vdd    vdd   0     {vdd}
vddd   vddd  0     {vddd}
vbs    vbsrc 0     {vbias_v}
rbs    vbsrc vbias 100

* sensor sites
vref   vref  0     {vref_v}
voff   voff  0     {voff}
vph0   ph0   0     {ph0}
vph1   ph1   0     {ph1}
vph2   ph2   0     {ph2}
vph3   ph3   0     {ph3}
xs0    s0    vref  ph0  voff 0 isfet
xs1    s1    vref  ph1  voff 0 isfet
xs2    s2    vref  ph2  voff 0 isfet
xs3    s3    vref  ph3  voff 0 isfet

* code and site select from logic outputs, the select may switch twice
vd0    d0s   0     {vddd * (code - 2 * floor(code / 2))}
vd1    d1s   0     {vddd * (floor(code / 2) - 2 * floor(code / 4))}
vd2    d2s   0     {vddd * (floor(code / 4) - 2 * floor(code / 8))}
vd3    d3s   0     {vddd * (floor(code / 8) - 2 * floor(code / 16))}
vd4    d4s   0     {vddd * (floor(code / 16) - 2 * floor(code / 32))}
vd5    d5s   0     {vddd * floor(code / 32)}
rd0    d0s   d0    2k
rd1    d1s   d1    2k
rd2    d2s   d2    2k
rd3    d3s   d3    2k
rd4    d4s   d4    2k
rd5    d5s   d5    2k
vsel0  sel0s 0     pwl(0 {vddd * (sel - 2 * floor(sel / 2))} {tswitch} {vddd * (sel - 2 * floor(sel / 2))}
+                        {tswitch + 5n} {vddd * (selnext - 2 * floor(selnext / 2))} {tback} {vddd * (selnext - 2 * floor(selnext / 2))}
+                        {tback + 5n} {vddd * (sel - 2 * floor(sel / 2))})
vsel1  sel1s 0     pwl(0 {vddd * floor(sel / 2)} {tswitch} {vddd * floor(sel / 2)}
+                        {tswitch + 5n} {vddd * floor(selnext / 2)} {tback} {vddd * floor(selnext / 2)}
+                        {tback + 5n} {vddd * floor(sel / 2)})
rsel0  sel0s sel0  2k
rsel1  sel1s sel1  2k

* tester pin, comparator clock held low
vtgt   tgts  0     {v7 + halflsb}
rtgt   tgts  tgt   10k
ctgt   tgt   0     5p
vck    cks   0     0
rck    cks   cmp_ck 2k
