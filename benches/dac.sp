dac6 transfer, bit weights, node range and pedestal drift
*------------------------------------------------------------------------------
* dac.sp  dac6 static transfer and bit weights
*------------------------------------------------------------------------------
.include ../cells/ls_up.sp
.include ../cells/dac6.sp

* supplies and reference
vdd    vdd   0     {vdd}
vddd   vddd  0     {vddd}
iiref  vdd   iref  6.9u

* readout node held by the ammeter
vnode  node  0     0.75

* code bits
vcode  code  0     dc 0
bbit0  src0  0     v = {vddd} * (floor((v(code) + 0.5) / 1)  - 2 * floor((v(code) + 0.5) / 2))
bbit1  src1  0     v = {vddd} * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
bbit2  src2  0     v = {vddd} * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
bbit3  src3  0     v = {vddd} * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
bbit4  src4  0     v = {vddd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bbit5  src5  0     v = {vddd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
rsrc0  src0  d0    2k
rsrc1  src1  d1    2k
rsrc2  src2  d2    2k
rsrc3  src3  d3    2k
rsrc4  src4  d4    2k
rsrc5  src5  d5    2k
cpin0  d0    0     1p
cpin1  d1    0     1p
cpin2  d2    0     1p
cpin3  d3    0     1p
cpin4  d4    0     1p
cpin5  d5    0     1p

xdut   node d0 d1 d2 d3 d4 d5 iref vdd vddd 0 dac6

.control
* static transfer over all 64 codes
dc vcode 0 63 1
let net = -i(vnode)
let lsb = (net[63] - net[0]) / 63
let step = net[1,63] - net[0,62]
let ideal = net[0] + lsb * v(code)
let i_lsb_na = lsb * 1e9
let dnl_lsb = vecmax(abs(step / lsb - 1))
let inl_lsb = vecmax(abs(net - ideal)) / lsb
let net0_lsb = net[0] / lsb
let net63_lsb = net[63] / lsb
let w0 = (net[1] - net[0]) / lsb
let w1 = (net[2] - net[0]) / lsb
let w2 = (net[4] - net[0]) / lsb
let w3 = (net[8] - net[0]) / lsb
let w4 = (net[16] - net[0]) / lsb
let w5 = (net[32] - net[0]) / lsb
let unit_pct = (w0 - 1) * 100
let viref_v = vecmax(v(iref))
let idd_ua = (-i(vdd)[38] - 6.9e-6) * 1e6
if length(net) < 64 or lsb < 0.2e-6 or lsb > 2e-6 or viref_v > 1.5 or vecmin(v(iref)) < 0.5
  let dnl_lsb = 99
  let inl_lsb = 99
  let unit_pct = 99
  let i_lsb_na = 0
end
print i_lsb_na w0 w1 w2 w3 w4 w5 unit_pct dnl_lsb inl_lsb net0_lsb net63_lsb viref_v idd_ua

* node range at code 63
alter vcode dc = 63
dc vnode 0.65 0.85 0.05
let net63 = -i(vnode)
let node_err_lsb = vecmax(abs(net63 - net63[2])) / dc1.lsb
if length(net63) < 5
  let node_err_lsb = 99
end
print node_err_lsb

* pedestal drift at code 39, fixed reference, supply and temperature
alter vcode dc = 39
dc vdd 3.0 3.6 0.3 temp 0 85 17
let net39 = -i(vnode)
let ped_drift_na = (vecmax(net39) - vecmin(net39)) * 1e9
if length(net39) < 18
  let ped_drift_na = 999
end
print ped_drift_na
.endc
.end
