channel: whole channel trims itself from a supply ramp, then reads its sites
*------------------------------------------------------------------------------
* channel.sp  Supply ramp, trim through the logic, site read-out
*------------------------------------------------------------------------------
.include ../cells/channel.sp
.include isfet.sp
.include trim_logic.sp

.param vbias_v=2.0 vref_v=0.945 v7=2.0 halflsb=0.009 voff=0

* supplies ramp together
vdd    vdd   0     pwl(0 0 10u {vdd})
vddd   vddd  0     pwl(0 0 10u {vddd})
vbs    vbsrc 0     pwl(0 0 10u {vbias_v})
rbs    vbsrc vbias 100

* sites at pH 7, 6.5, 7.5 and 4
vref   vref  0     {vref_v}
voff   voff  0     {voff}
vph0   ph0   0     7
vph1   ph1   0     6.5
vph2   ph2   0     7.5
vph3   ph3   0     4
xs0    s0    vref  ph0  voff 0 isfet
xs1    s1    vref  ph1  voff 0 isfet
xs2    s2    vref  ph2  voff 0 isfet
xs3    s3    vref  ph3  voff 0 isfet

* tester: clock, reset, trim request, target and site select
vclk   clks  0     pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
rclk   clks  clk   1k
vrst   rsts  0     pwl(0 0 15u 0 15.005u {vddd})
rrst   rsts  rst_n 1k
vgo    gos   0     pwl(0 0 20u 0 20.005u {vddd} 23u {vddd} 23.005u 0)
rgo    gos   trim_go 1k
vtgt   tgts  0     pwl(0 0 10u {v7 + halflsb})
rtgt   tgts  tgt   10k
ctgt   tgt   0     5p
vsel0  sel0s 0     pwl(0 0 240u 0 240.005u {vddd} 270u {vddd} 270.005u 0 300u 0 300.005u {vddd} 330u {vddd} 330.005u 0)
vsel1  sel1s 0     pwl(0 0 270u 0 270.005u {vddd} 330u {vddd} 330.005u 0)
rsel0  sel0s sel0  2k
rsel1  sel1s sel1  2k

* code port idle: LOAD_N high, SCK and SDI low
vload  loads 0     pwl(0 0 10u {vddd})
rload  loads load_n 1k
vsck   scks  0     0
rsck   scks  sck   1k
vsdi   sdis  0     0
rsdi   sdis  sdi   1k

* trim logic and channel
xlogic clk rst_n trim_go cmp_q sck sdi load_n d0 d1 d2 d3 d4 d5 cmp_ck done clip sdo vddd 0
+      trim_logic
xch    s0 s1 s2 s3 out tgt vbias sel0 sel1 d0 d1 d2 d3 d4 d5 cmp_ck cmp_q vdd vddd 0 channel
cpad   out   0     10p
cdone  done  0     20f
cclip  clip  0     20f
csdo   sdo   0     20f

.control
set wr_singlescale
set wr_vecnames
tran 50n 360u
wrdata channel_wave.txt v(out) v(xch.outi) v(tgt) v(cmp_ck) v(cmp_q) v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(sel0) v(sel1) v(vddd)
echo "v7 2.0" > channel.dat
foreach moment 239u 269u 299u 329u 359u
  let reading = 1e30
  meas tran reading find v(out) at=$moment
  echo "out_$moment $&reading" >> channel.dat
end
foreach name done clip d0 d1 d2 d3 d4 d5 vddd
  let level = 1e30
  meas tran level find v($name) at=238u
  echo "$name $&level" >> channel.dat
end
foreach moment 239u 359u
  let probenode = 1e30
  let proberef = 1e30
  let probeouti = 1e30
  let probevdd = 1e30
  let probevk = 1e30
  meas tran probenode find v(xch.node) at=$moment
  meas tran proberef find v(xch.xread.vdsref) at=$moment
  meas tran probeouti find v(xch.outi) at=$moment
  meas tran probevdd find v(vdd) at=$moment
  meas tran probevk find v(xch.xread.vk) at=$moment
  echo "node_$moment $&probenode" >> channel.dat
  echo "vdsref_$moment $&proberef" >> channel.dat
  echo "outi_$moment $&probeouti" >> channel.dat
  echo "vdd_$moment $&probevdd" >> channel.dat
  echo "vk_$moment $&probevk" >> channel.dat
end
.endc
.end
