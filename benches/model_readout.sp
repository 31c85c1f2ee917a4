model_readout: M1, M2, keeper, OTA limit and DAC of the readout for the channel model
*------------------------------------------------------------------------------
* model_readout.sp  Readout currents into NODE and dac6 from the readout's iref
*------------------------------------------------------------------------------
* NODE, sense and the DAC output are held at the readout's own VDSREF, and
* OUTI is forced through rforce. The current into NODE is then
* I_M1 + I_M2(OUTI - VGP) - I_keeper. At OUTI = VDSREF both M2 and the keeper
* have no drain-source voltage, so that point gives M1 alone.

.include ../cells/readout.sp
.include ../cells/ls_up.sp
.include ../cells/dac6.sp

.param vbias_v=2.0 v7=2.0

* supplies and bias reference
vdd    vdd   0     {vdd}
vddd   vddd  0     {vddd}
vbs    vbsrc 0     {vbias_v}
rbs    vbsrc vbias 100

* V7 as a node, so that .control can read the parameter
vv7    v7n   0     {v7}

* readout with NODE and sense held, OUTI forced
vnode  node  0     0.75
vsense sense 0     0.75
vouti  force 0     {v7}
rforce force outi  1
xdut   node  sense outi iref vbias vdd 0 readout

* dac6 from the readout's iref, output on its own ammeter
vdac   dacn  0     0.75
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
xdac   dacn  d0 d1 d2 d3 d4 d5 iref vdd vddd 0 dac6

.control
set wr_singlescale
set wr_vecnames

* VDSREF at the operating point, applied to NODE, sense and the DAC output
let vdsref = 0.75
let pass = 0
while pass < 3
  op
  let vdsref = v(xdut.vdsref)
  alter vnode dc = $&vdsref
  alter vsense dc = $&vdsref
  alter vdac dc = $&vdsref
  let pass = pass + 1
end

* M1 alone, with OUTI at VDSREF
alter vouti dc = $&vdsref
op
let m1 = i(vnode)
let vgp = v(xdut.xcore.vgp)
let vk = v(xdut.vk)
let vdsref = v(xdut.vdsref)
echo "vdsref $&vdsref" > model_readout.dat
echo "vgp $&vgp" >> model_readout.dat
echo "vk $&vk" >> model_readout.dat
echo "m1_current $&m1" >> model_readout.dat

* OUTI from ground to VDD
let top = v(vdd)
dc vouti 0 $&top 0.01
let outi = v(outi)
let inode = i(vnode)
wrdata model_readout_outi.txt outi inode

* OTA's highest OUTI, the loop opened by 100 mV on sense
alter rforce = 1e12
let senselow = vdsref - 0.1
alter vsense dc = $&senselow
op
let high = v(outi)
echo "outi_high $&high" >> model_readout.dat
alter rforce = 1
alter vsense dc = $&vdsref

* DAC over every code with OUTI at V7
let seven = v(v7n)
alter vouti dc = $&seven
dc vcode 0 63 1
let code = v(code)
let idac = i(vdac)
wrdata model_readout_dac.txt code idac
.endc
.end
