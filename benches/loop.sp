loop: phase and gain margin of the readout loop
*------------------------------------------------------------------------------
* loop.sp  Voltage injection at the OTA input, pad loaded
*------------------------------------------------------------------------------
* The blocks are wired as in the channel top level with one change: a zero
* volt source between NODE and the readout's sense pin, the OTA's inverting
* input. That input is a gate, so T = -v(node) / v(inn) is exact.

.include ../cells/channel.sp
.include isfet.sp

.param code=38 ph0=7 voff=0 vbias_v=2.0 vref_v=0.945 v7=2.0 halflsb=0.009

* supplies and bias reference
vdd    vdd   0     {vdd}
vddd   vddd  0     {vddd}
vbs    vbsrc 0     {vbias_v}
rbs    vbsrc vbias 100

* one sensor site, selected
vref   vref  0     {vref_v}
voff   voff  0     {voff}
vph0   ph0   0     {ph0}
xs0    s0    vref  ph0  voff 0 isfet
rsel0  vss0  sel0  2k
rsel1  vss1  sel1  2k
vsel0  vss0  0     0
vsel1  vss1  0     0

* code from logic outputs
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

* tester pin, comparator clock held low
vtgt   tgts  0     {v7 + halflsb}
rtgt   tgts  tgt   10k
ctgt   tgt   0     5p
vck    cks   0     0
rck    cks   cmp_ck 2k

* channel blocks with the injection source
xmux   s0 s1 s2 s3 node sel0 sel1 vdd vddd 0 mux4
vinj   node  inn   dc 0 ac 1
xread  node  inn   outi iref vbias vdd 0 readout
xdac   node d0 d1 d2 d3 d4 d5 iref vdd vddd 0 dac6
xcomp  outi tgt cmp_ck cmp_q vdd vddd 0 comp
xesd   outi out vdd 0 esd_out
xwnode node 0 cparasitic c=40f
xwouti outi 0 cparasitic c=60f
xwiref iref 0 cparasitic c=15f
rs1    s1    0     1g
rs2    s2    0     1g
rs3    s3    0     1g
cpad   out   0     10p
cq     cmp_q 0     20f

* Codes 0 and 63 are reached by sensors at the ends of the trim range, so
* those two states take the -180 and +180 mV sensors. A nominal sensor at
* code 0 leaves M2 off with the keeper holding NODE, a state the search of
* that sensor never visits.
.control
compose acidities values 4 7 10 7 7
compose codes values 99 99 99 0 63
compose offsets values 0 0 0 0 0.18
let offsets[3] = -0.18
let statevoff = 0
let state = 0
let acidity = 0
let statecode = 0
let nodenow = 0
let refnow = 0
let outinow = 0
let vknow = 0
let vddnow = 0
let lowdb = 0
let lastdb = 0
.endc

.include trim.sp

.control
echo "code $&trimcode" > loop.dat
echo "ph code node vdsref outi vdd vk lowdb fc phase f180 gain180 lastdb" > loop_states.dat
while state < 5
  let acidity = acidities[state]
  let statecode = codes[state]
  if statecode > 63
    let statecode = trimcode
  end
  let statevoff = offsets[state]
  alterparam ph0 = $&acidity
  alterparam code = $&statecode
  alterparam voff = $&statevoff
  reset
  op
  let nodenow = v(node)
  let refnow = v(xread.vdsref)
  let outinow = v(outi)
  let vknow = v(xread.vk)
  let vddnow = v(vdd)
  ac dec 20 10 1g
  let loopgain = -v(node) / v(inn)
  let loopdb = db(loopgain)
  let loopdeg = 180 / pi * cph(loopgain)
  let crossover = 1e30
  let phaseatc = 1e30
  let f180 = 1e30
  let gainat180 = 1e30
  meas ac crossover when loopdb=0 fall=1
  meas ac phaseatc find loopdeg when loopdb=0 fall=1
  meas ac f180 when loopdeg=-180 fall=1
  meas ac gainat180 find loopdb when loopdeg=-180 fall=1
  let lowdb = loopdb[0]
  let lastdb = loopdb[length(loopdb) - 1]
  echo "$&acidity $&statecode $&nodenow $&refnow $&outinow $&vddnow $&vknow $&lowdb $&crossover $&phaseatc $&f180 $&gainat180 $&lastdb" >> loop_states.dat
  let state = state + 1
end
.endc
.end
