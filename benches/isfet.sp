*------------------------------------------------------------------------------
* isfet.sp  ISFET site bench model, Si3N4 site binding
*------------------------------------------------------------------------------
* The gate follows VREF - psi - Voff, psi = 53 mV (T / 300.15 K) (pH - 7.5).
* ph and voff are bench nodes whose voltage is the pH value and the sensor
* offset in volts. The 10 k stands for the reference electrode and solution.
* The site draws no mismatch (mm_ok=0): a threshold spread of the sensor is a
* sensor offset, which the benches sweep on their own.

.subckt isfet d vref ph voff vss
bpsi   gs    vss   v = v(vref) - 0.053 * (temper + 273.15) / 300.15 * (v(ph) - 7.5) - v(voff)
rsol   gs    g     10k
xsite  d     g     vss  vss  sg13_hv_nmos w=6u l=2u mm_ok=0  $ 20 uA at pH 7 with about 0.37 V overdrive
cline  d     vss   0.3p                                  $ site line on the sensor chip
.ends isfet
