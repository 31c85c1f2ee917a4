*------------------------------------------------------------------------------
* trim_logic.sp  trim_ctrl in d_cosim with VDDD bridges
*------------------------------------------------------------------------------
.subckt trim_logic clk rst_n trim_go cmp_q sck sdi load_n d0 d1 d2 d3 d4 d5 cmp_ck done clip sdo
+      vddd vss

*------------------------------------------------------------------------------
* inputs
*------------------------------------------------------------------------------
cclk   clk     vss  2f
crst   rst_n   vss  2f
cgo    trim_go vss  2f
cq     cmp_q   vss  2f
csck   sck     vss  2f
csdi   sdi     vss  2f
cload  load_n  vss  2f

* Each input is a latch set above 70 % and cleared below 30 % of VDDD. A single
* adc_bridge passes the band between as x, and Verilog takes both 0 to x and
* x to 1 as rising edges, so every clock edge would step the logic twice.
ahigh  [%vd(clk vss) %vd(rst_n vss) %vd(trim_go vss) %vd(cmp_q vss) %vd(sck vss) %vd(sdi vss)
+       %vd(load_n vss)]
+      [clk_h rst_h go_h q_h sck_h sdi_h load_h] bridge_high
alow   [%vd(clk vss) %vd(rst_n vss) %vd(trim_go vss) %vd(cmp_q vss) %vd(sck vss) %vd(sdi vss)
+       %vd(load_n vss)]
+      [clk_l rst_l go_l q_l sck_l sdi_l load_l] bridge_low
.model bridge_high adc_bridge in_low={0.7*vddd} in_high={0.7*vddd}
.model bridge_low  adc_bridge in_low={0.3*vddd} in_high={0.3*vddd}

aclks  [~clk_h clk_n]  clk_d   latch_gate
aclkr  [clk_l  clk_d]  clk_n   latch_gate
arsts  [~rst_h rst_nn] rst_d   latch_gate
arstr  [rst_l  rst_d]  rst_nn  latch_gate
agos   [~go_h  go_n]   go_d    latch_gate
agor   [go_l   go_d]   go_n    latch_gate
aqs    [~q_h   q_n]    q_d     latch_gate
aqr    [q_l    q_d]    q_n     latch_gate
ascks  [~sck_h sck_n]  sck_d   latch_gate
asckr  [sck_l  sck_d]  sck_n   latch_gate
asdis  [~sdi_h sdi_n]  sdi_d   latch_gate
asdir  [sdi_l  sdi_d]  sdi_n   latch_gate
aloads [~load_h load_nn] load_d latch_gate
aloadr [load_l load_d] load_nn latch_gate
.model latch_gate d_nand rise_delay=0.1n fall_delay=0.1n

*------------------------------------------------------------------------------
* logic
*------------------------------------------------------------------------------
* Ports are bits in declaration order, inputs first, vectors MSB first.
alogic [clk_d rst_d go_d q_d sck_d sdi_d load_d]
+      [d5_d d4_d d3_d d2_d d1_d d0_d ck_d done_d clip_d sdo_d] trim_ctrl_image
.model trim_ctrl_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl.vvp"]

*------------------------------------------------------------------------------
* outputs
*------------------------------------------------------------------------------
* Bridge levels are parameters, so the outputs do not follow a ramp of the
* vddd pin. The series resistors stand for the drive of a logic cell.
aout   [d0_d d1_d d2_d d3_d d4_d d5_d ck_d done_d clip_d sdo_d]
+      [%vd(d0_s vss) %vd(d1_s vss) %vd(d2_s vss) %vd(d3_s vss) %vd(d4_s vss)
+       %vd(d5_s vss) %vd(ck_s vss) %vd(done_s vss) %vd(clip_s vss) %vd(sdo_s vss)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+      t_rise=2n t_fall=2n

rd0    d0_s    d0      2k
rd1    d1_s    d1      2k
rd2    d2_s    d2      2k
rd3    d3_s    d3      2k
rd4    d4_s    d4      2k
rd5    d5_s    d5      2k
rck    ck_s    cmp_ck  2k
rdone  done_s  done    2k
rclip  clip_s  clip    2k
rsdo   sdo_s   sdo     2k
.ends trim_logic
