dac6 code-step settling
*------------------------------------------------------------------------------
* dac_step.sp  dac6 settling after the major carry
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
* vcode steps the code from 31 to 32 and back. Each bit drives its pin through
* 2 kohm into 1 pF, which gives edges of about 4 ns.
vcode  code  0     dc 0 pwl(0 31 1u 31 1.001u 32 11u 32 11.001u 31)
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
* mean LSB from the end codes
dc vcode 0 63 63
let lsb = (i(vnode)[0] - i(vnode)[1]) / 63
if lsb < 0.2e-6 or lsb > 2e-6
  let lsb = 1
end

* code step 31 to 32 and back
tran 2n 21u
let inet = -i(vnode)
meas tran up_final find inet at=10.9u
meas tran down_final find inet at=20.9u
let err_up = abs(inet - up_final) / dc1.lsb
let err_down = abs(inet - down_final) / dc1.lsb
let up_settle = 0
let down_settle = 0
meas tran up_settle when err_up=0.1 cross=last from=1u to=10.9u
meas tran down_settle when err_down=0.1 cross=last from=11u to=20.9u
let settle_us = (up_settle - 1u) * 1e6
if settle_us < (down_settle - 11u) * 1e6
  let settle_us = (down_settle - 11u) * 1e6
end
if up_settle = 0 or down_settle = 0
  let settle_us = 999
end
print settle_us
.endc
.end
