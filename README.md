# nonnernst-trim: pH readout channel with production offset trim

## 1 Design

nonnernst-trim is an analog IP for IHP SG13G2 that reads one of four ISFET sites of a pH
sensor chip. It uses complementary active ISFET readout. The OTA holds the selected ISFET's
drain (NODE) at VDSREF, an NMOS with its gate on VBIAS feeds part of the drain current, and
a PMOS (M2) driven at its source by the OTA absorbs the change of ISFET current with pH. The
surface potential is amplified by the ratio of the two transconductances, about 3.2 V/V at
typical, instead of the Nernst-limited unity gain of a constant-current readout. A 6-bit
current DAC on NODE trims out the sensor's threshold offset in production. The trim logic
binary-searches the code against a target voltage on a tester pin through a clocked
comparator, and a serial port reads the code back and restores it at power-up. A real-number
SystemVerilog model of the channel, fitted to block benches at each corner, carries the
records that are too long for transistors (the trim error under mismatch, the logic bench).
The datasheet is `doc/datasheet.rst`.

Every analog block is hand-written SPICE on 3.3 V `sg13_hv` devices with the kit's resistors
and capacitors, and the trim logic is synthesisable SystemVerilog.

```
 VREF (bench) -> gate = VREF - psi - Voff                          VDD
 [ISFET sites 0..3] -S0..S3-> [mux4] -NODE-+-- M1, gate VBIAS
                        SEL[1:0]           +-- M2 drain, gate VGP, source and well OUTI
                                           +-- keeper to OUTI, gate VK
                                           +-- dac6 (sinks and pedestal) <- D[5:0]
                                           +-- ota in-, in+ = VDSREF
 ota out = OUTI -- rsil --+-- OUT pad (hv MOS clamps, 10 pF load)
 OUTI, TGT -> comp <- CMP_CK ; comp -> CMP_Q
 trim_ctrl (VDDD): TRIM_GO, CMP_Q, SCK, SDI, LOAD_N -> D[5:0], CMP_CK, DONE, CLIP, SDO
```

The blocks are listed in the following table.

| Block | File | Function |
|---|---|---|
| mux4 | `cells/mux4.sp` | 4:1 hv transmission gates in the drain path, decoder with break before make |
| core | `cells/core.sp` | M1 with its source resistor, M2 as eight units in its own well, keeper, VBIAS divider (VH, VK, VRG, VDSREF), site-width replica and the VGP copy unit, DAC reference on VH |
| ota | `cells/ota.sp` | two-stage Miller OTA, degenerated PMOS input for a 5.5 uS Gm, 70 uA class-A output source |
| readout | `cells/readout.sp` | core and OTA, with the OTA's inverting input on its own pin (sense), drawn by `layout/readout.py` (section 8) |
| dac6 | `cells/dac6.sp` | 63 unit sinks in binary groups, 40-unit pedestal |
| comp | `cells/comp.sp` | StrongARM comparator with SR latch, output on VDDD |
| esd_out | `cells/esd_out.sp` | rsil series resistor (500 ohm) and hv MOS clamps at the pad |
| ls_up | `cells/ls_up.sp` | VDDD to VDD level shifter |
| channel | `cells/channel.sp` | top cell, with estimated wire loads |
| trim_ctrl | `rtl/trim_ctrl.sv` | SAR trim logic on VDDD with the serial code port |
| ph_channel | `model/ph_channel.sv` | real-number model of the channel, parameters from block benches |

## 2 Results

The figures below come from `signoff run signoff/channel.toml` as run by `.ci/run` on a clean
clone of the commit that holds SDI until SCK falls in the datasheet's port timing (wall time
1698 s on 8 threads). Every channel bench simulates the readout (core and OTA) from its
extracted layout, with the extracted capacitance and no estimated wire loads inside it. The
mux, DAC, comparator, pad and level shifters are schematics with estimated wire loads and the
kit's junction areas. The `operating` rows (`core_c*`, `core_margin`, `nonlinearity_mismatch`)
come from the core and OTA schematics, because that bench probes devices by name. The
`trim_model` rows come from the model fed by the DAC and comparator schematics with mismatch,
the `model` row from the model against the channel on the extracted readout, and the `logic`,
`reset` and `flow` rows from the trim logic alone. Each figure's row, limit and corner are
given in the following table. A row marked open stands in `signoff/pending` with its reason.

| Row | Figure | Limit | Unit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| gain | transfer.gain_vv | >= 2.7 | V/V | 3.184 | 3.04 | 3.324 | met |
| sensitivity | transfer.sens_mv_ph | >= 143 | mV/pH | 168.7 |  |  | met |
| nonlinearity | transfer.inl_pct | <= 1.0 | % of span | 0.551 | 0.5609 | 0.4953 | met |
| trim_error | trim_model.err_ph | <= 0.2 | pH | 0.1308 |  |  | met |
| trim_error_stretch | trim_model.err_ph | <= 0.12 | pH | 0.1308 |  |  | stretch, missed |
| pretrim_error | trim_model.pretrim_ph | printed | pH | 17.72 |  |  | stretch, reported |
| drift | drift.drift_ph | <= 0.5 | pH | 0.02347 | 0.03834 | 0.01242 | met |
| drift_stretch | drift.drift_ph | <= 0.2 | pH | 0.02347 | 0.03834 | 0.01242 | stretch, met |
| settling | settle.err_ph | <= 0.02 | pH | 0 | 0 | 0 | met |
| power | power.power_mw | <= 0.5 | mW | 0.4747 |  |  | met |
| function_typ | channel.trim_err_ph | <= 0.2 | pH | 0.002835 |  |  | met |
| function | channel.trim_err_ph | <= 0.2 | pH | 0.002835 | 0.02283 | 0.006956 | met |
| stability | loop.pm_deg | >= 45 | deg | 70.83 | 72.88 | 67.93 | met |
| stability_gain_margin | loop.gm_db | >= 10 | dB | 12.51 | 12.27 | 14.3 | met |
| model_agreement | model.gain_err_pct | <= 3 | % | 0.1554 | 0.1549 | 0.1012 | met |
| logic_bench | logic.failures | <= 0 |  | 0 |  |  | met |
| logic_reset | reset.unknowns | <= 0 |  | 0 |  |  | met |
| flow_violations | flow.violations | <= 0 |  | 0 |  |  | met |
| flow_setup_slack | flow.setup_slack_ns | >= 0 | ns | 798.2 |  |  | met |
| flow_hold_slack | flow.hold_slack_ns | >= 0 | ns | 0.1171 |  |  | met |
| core_c | operating.c_pct | >= 12 and <= 18 | % of site current | 14.84 | 14.85 | 15.88 | met |
| core_margin | operating.margin_mv | >= 50 | mV | 254.7 | 361.3 | 52.73 | met |
| core_c_vbias | operating.c_pct | >= 12 and <= 18 | % of site current | 14.33 to 15.35 | 14.28 to 15.41 | 15.4 to 16.35 | met |
| core_c_mismatch | operating.c_pct | >= 12 and <= 18 | % of site current | 12.28 to 18.78 |  |  | open |
| nonlinearity_mismatch | operating.inl_pct | <= 1.0 | % of span | 1.139 |  |  | open |
| gain_offset_low | transfer.gain_m150_vv | >= 2.7 | V/V | 0 | 0 | 0 | open |
| gain_offset_high | transfer.gain_p150_vv | >= 2.7 | V/V | 1.714 | 1.401 | 2.079 | open |
| nonlinearity_offset_low | transfer.inl_m150_pct | <= 1.0 | % of span | 100 | 100 | 100 | open |
| nonlinearity_offset_high | transfer.inl_p150_pct | <= 1.0 | % of span | 12.85 | 16.5 | 9.515 | open |
| drift_offset_low | drift.drift_m150_ph | <= 0.5 | pH | 0.1111 | 0.07893 | 0.134 | met |
| drift_offset_high | drift.drift_p150_ph | <= 0.5 | pH | 0.0691 | 0.08931 | 0.04599 | met |
| function_offset | channel.trim_err_ph | <= 0.2 | pH | 0.06681 |  |  | met |
| trim_range_low | range.range_lo_mv | <= -180 | mV | -202.8 | -196.8 | -217.9 | met |
| trim_range_high | range.range_hi_mv | >= 180 | mV | 234.6 | 337.1 | 205.3 | met |
| trim_half_lsb | transfer.half_lsb_p150_ph | <= 0.1 | pH | 0.1141 |  |  | open |
| gain_vbias | transfer.gain_vv | >= 2.7 | V/V | 3.171 | 3.025 | 3.311 | met |
| nonlinearity_vbias | transfer.inl_pct | <= 1.0 | % of span | 0.6258 | 0.6911 | 0.5746 | met |
| nonlinearity_trim27 | transfer27.inl_pct | <= 1.0 | % of span | 0.5565 | 0.5582 | 0.4911 | met |
| nonlinearity_trim27_vbias | transfer27.inl_pct | <= 1.0 | % of span | 0.6307 | 0.6811 | 0.5721 | met |
| drift_vbias | drift.drift_ph | <= 0.5 | pH | 0.02684 | 0.04294 | 0.01315 | met |
| trim_range_low_vbias | range.range_lo_mv | <= -180 | mV | -195.2 | -189.4 | -210.3 | met |
| trim_range_high_vbias | range.range_hi_mv | >= 180 | mV | 224.9 | 288.7 | 200.8 | met |
| mux_on_resistance | mux.ron_ohm | <= 500 | ohm | 151.4 | 167.3 | 156.4 | met |
| mux_leakage | mux.leak_na | <= 1 | nA | 0.06838 | 0.01434 | 0.4223 | met |
| mux_break_before_make | mux.gap_ns | >= 0 | ns | 0.294 | 0.453 | 0.191 | met |
| dac_dnl | dac.dnl_lsb | <= 0.25 | LSB | 0.1076 |  |  | met |
| dac_unit_sigma | dac.unit_pct | <= 1.0 | % | 0.5045 |  |  | met |
| comp_decision | comp.decision_ns | <= 200 | ns | 19.99 | 21.81 | 20.02 | met |
| comp_offset | comp.offset_mv | <= 1.5 | mV | 0.8981 |  |  | met |
| comp_dynamic_offset | comp_drive.dynamic_offset_mv | >= -0.75 and <= 0.75 | mV | 0.01953 | 0.01953 | 0.05859 | met |
| comp_idle | comp.idle_na | <= 10 | nA | 0.3416 | 0.3072 | 0.8716 | met |
| comp_kickback | comp.kickback_us | <= 2 | us | 0.8097 | 0.9682 | 0.6693 | met |
| pad_leakage | esd.leak_hot_na | <= 1 | nA | 0.1733 | 0.08769 | 0.4941 | met |
| shifter_delay | shifter.delay_rise_ns | <= 50 | ns | 1.727 | 2.428 | 1.14 | met |
| shifter_delay_fall | shifter.delay_fall_ns | <= 50 | ns | 8.41 | 9.789 | 7.604 | met |

A row with both a least and a greatest limit gives the least and greatest value at that
corner, over the VBIAS ends (`*_vbias`, 1.98 and 2.02 V) or over the mismatch samples; a row
with one limit gives its worst value there. Sampled rows (`*_mismatch`, `trim_*`, `pretrim_*`,
`dac_*`, `comp_offset`) run at tt only, with fixed seeds. The stretch rows are the
specification's aims beyond its limits: `trim_error_stretch` is missed by 0.011 pH at two of
30 samples. Rows from `core_c` on are the project's own. The gain and nonlinearity of trimmed
offset sensors are out of reach in this topology (`doc/design_review.rst`, finding L7), and the
datasheet gives them against the offset. The readout's own configuration,
`signoff/readout.toml`, checks DRC, LVS and the extracted readout's gain alone (section 8).

## 3 Ports

The ports of the top cell `channel` are given in the following table.

| Port | Type | Range | Description |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | supply | 0 V | ground, substrate and ISFET sources |
| VDDD | supply | 1.08 to 1.32 V | logic supply |
| VBIAS | analog input | 2.00 V +-1 % | M1 gate, source of every reference and bias current, equal to V7 |
| S0 to S3 | analog | near 0.75 V | ISFET site drains |
| OUT | pad | 1.2 to 2.7 V | output through 500 ohm, 10 pF load |
| TGT | analog input | 1.0 to 2.5 V | tester target, test mode only |
| SEL[1:0], D[5:0], CMP_CK | logic input | VDDD levels | shifted up inside each block |
| CMP_Q | logic output | VDDD levels | high when OUTI is above TGT |
| CLK, RST_N, TRIM_GO | logic input | VDDD levels | 1 MHz clock, reset, search request of trim_ctrl |
| DONE, CLIP | logic output | VDDD levels | search finished, search ended at code 0 or 63 |
| SCK, SDI, LOAD_N, SDO | logic | VDDD levels | serial code port of trim_ctrl, timing in the datasheet, section 5.1 |

VBIAS must lie within 1 % of 2.00 V, both during the trim and in use. VDSREF, VRG, VK, VH and
the DAC reference are taps or copies of it. The VGP copy has its source on VBIAS and M2 has its
source on OUTI, which the trim brings to V7 = 2.00 V, so both run at one source-gate voltage at
pH 7 when VBIAS is at its nominal value. TGT is a fixed tester voltage and does not follow
VBIAS. The `vbias` bench trims at 2.00 V and reads at 1.98 and 2.02 V. The `transfer27` bench
trims the nominal sensor as the tester does, at 27 C and 3.3 V with VBIAS at 1.98, 2.00 or
2.02 V, and reads its transfer at each corner with the same VBIAS.

## 4 Trim sequence

The trim runs at 27 C and 3.3 V with VREF at the pH-7 equivalent of the sensor bench
(0.945 V) and site 0 selected. The tester applies VBIAS = 2.00 V and TGT = V7 + 9 mV (half an output
LSB of the nominal site), where V7 = 2.00 V, releases reset, holds TRIM_GO high for at least two periods of the 1 MHz clock and waits
for DONE (about 200 us). The result is the largest code with OUTI below TGT. It is held on
D[5:0], and CLIP is asserted when the search ended at code 0 or 63. The tester then checks
that OUT rises by at least 0.15 V at the pH-4 buffer, which finds an open site, and reads the
code over the serial port. The datasheet gives the sequence step by step, with the port's
timing (`doc/datasheet.rst`, section 5).

## 5 Using the project

The following tools must be on the PATH. `signoff` is the project's sign-off command and
is required. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| Tool | Use |
|---|---|
| signoff | sign-off of every configuration in `signoff/` |
| ngspice 45 with the ivlng library | benches, trim logic in d_cosim |
| Icarus Verilog 13 | trim logic image and its testbench |
| Yosys with read_slang | synthesis check of the trim logic |
| OpenROAD-flow-scripts in FLOW_HOME, KLayout | the trim logic through the kit's stock flow (`flow/run.sh`) |
| Python 3 with the klayout module | bench figures (`meas/`), the readout layout, the kit-rule script and their tests |
| IHP SG13G2 PDK under PDK_ROOT | device models, PCells, DRC and LVS decks |

Two commands do all the set-up on a fresh machine with these tools.

```
make demo    # the whole channel at tt: trim of site 0, then the four sites, table and PNG
make test    # unit tests, logic testbench and synthesis, layout, kit rules, signoff run on each configuration
```

`make demo` installs matplotlib into `build/venv`, runs the channel bench and prints the site
table. The read-back uses the one-point trim at pH 7 and the slope between the pH 6.5 and
7.5 sites. The following output is from `make demo` on a clean clone of the commit named in
section 2, with an empty HOME (230 s).

```
site    pH   time   OUT (V)  pH read   error
   0   7.0   239u    2.0005    6.997  -0.003
   1   6.5   269u    2.0836    6.496  -0.004
   2   7.5   299u    1.9178    7.496  -0.004
   3   4.0   329u    2.5104    3.922  -0.078
   0   7.0   359u    2.0005    6.997  -0.003
```

The trim ends at code 40 with OUT 0.5 mV above V7, so the sites near pH 7 read within 0.004 pH.
At pH 4 the bow of the transfer against the slope at pH 7 gives 0.08 pH, which a two-point
calibration would remove. The plot goes to `build/demo/channel_tt.png`. The committed copy
`doc/channel_tt.png` was written by that command (generator `meas/demo.py`).

![Channel at tt](doc/channel_tt.png)

`make layout` draws the readout into `build/layout/readout.gds`, and `make kit-rules` measures
two of the kit's rules on it with the project's own script (`layout/kit_rules.py`): every part
of an N+ area outside a well within 20 um of a substrate tie (LU.b), and the wide-metal
spacing on Metal1 to Metal5 and TopMetal2. It prints its figures and fails on any violation.
`make crossings` runs each block's shortest bench at the crossings of the specification's
ranges, outside CI (`doc/crossings.rst`). `make datasheet` runs the transfer, drift, settle
and sensor-offset benches at tt, ss_cold and ff_hot, outside CI, and writes the datasheet's
curves into `doc/` (generator `meas/datasheet.py`).

`.ci/run` calls `make test` with an empty HOME after checking the tools. Its wall time on
this machine was 1698 s on a clean clone with 8 threads, within the specification's aim of
30 minutes.

## 6 Open items

`signoff/pending` lists every row not met and every part not built yet, with its reason.
`make test` prints it.

## 7 Documents

| Document | Content |
|---|---|
| `doc/datasheet.rst` | description, ports, operating conditions, electrical characteristics, tester sequence, sensor offset, curves (`make datasheet`) |
| `doc/design_review.rst` | review findings of the plan, their fixes and the benches that cover them |
| `doc/design_notes.rst` | how C is held over the corners, the DAC reference and range, the OTA offset, branch currents, design failures with cause and fix |
| `doc/crossings.rst` | each block's shortest bench at the crossings of the specification's ranges (`make crossings`, outside CI) |

The topology follows "Improved ISFET readout circuit applicable to pH reading:
characterization and comparison" (L. S. Oliveira de Castro, master's dissertation, 2019,
chapter 5). The sensor model follows the Si3N4 site-binding description of "ISFETs in
standard CMOS technology: design and test" (R. C. dos Santos Wrege, doctoral thesis, 2022,
section 3.2.1).

## 8 Readout layout

The readout block (core and OTA) is drawn by `layout/readout.py` with klayout.db from the
kit's PCells, one device per table row, and `make layout` writes `build/layout/readout.gds`.
The devices stand in three rows (NMOS, PMOS, resistor segments) and in three sections side by
side: the OTA's bias, tails and output stage, the input pair with its loads, and the core. Each
routing channel between the rows holds one Metal2 trunk per net, the pins of the row below
reach it on Metal1 and those of the row above on Metal3, and Metal3 spines in the gutters
between the sections join the channels. Every n-well has a tap bar along its top, which meets
the sources of the devices inside. Substrate bars at the top of the channels tie every N+ area
within 20 um (LU.b), all on VSS. The Miller capacitor is one cmim to the right of the rows, away
from the input pair. Besides the ports, the top cell labels VDSREF, VK and VGP, which the
benches probe.

The matched groups are drawn as in the following table.

| Group | Layout |
|---|---|
| xm2, xmpr | eight M2 units and the copy, 0.6u/4u each in one orientation, side by side with a dummy at each end, M2's well on OUTI and the copy's on VBIAS |
| xmpa, xmpb | A A B A B A A between dummies, in the VBIAS well of the mirrors |
| xmpd, xmpe | D E D E E, a dummy, E D E D D, between dummies in the same well |
| xmnd, xmne | D E E D D E E D of 12u/4u units, dummies at both ends |
| xmia, xmib | A B B A of 4u/4u units, each side in its own well on its source, dummies at both ends |
| xmla, xmlb | A B B A of 8u/40u units below the pair, 8u/4u dummies at both ends, one substrate guard ring around both rows |
| xr1 to xr4 | 18 segments 0.5u wide (6, 2, 1, 2, 1 and 6 for xr1, xr1b, xr2, xr3, xr3t and xr4), spread evenly in one row |

M1's source resistor (xrm1) is one 12 um rhigh segment at the end of the resistor row. The
schematics hold the unit instances above. Shorted dummies are not in the schematics
because LVS drops them. xkeep, xmcs and xmps are drawn with 2, 5 and 14 fingers, and xrb, xrdeg
and the divider legs in straight segments, which LVS merges. The segments of a divider leg are
shortened together by the resistance of the heads that the joints add (0.099 um of rhigh and
0.276 um of rppd for each joint), so every leg keeps its schematic value.

`signoff run signoff/readout.toml` checks the layout with the kit's DRC deck and LVS and runs
`benches/readout.sp` on the extracted netlist: one nominal site through 150 ohm of rsil, a
bench current into NODE found by bisection that brings OUTI to V7 at pH 7, and OUTI loaded by
the pad resistor, 10 pF and the comparator. The results are given in the following table.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| readout.gain_vv (V/V) | >= 2.7 | 3.19 | 3.02 | 3.32 |
| readout.trim_ua (uA) | | 0.10 | -0.02 | 0.05 |
| readout.area_um2 | | 49244 | | |

The channel benches simulate the extracted readout too. The loop bench injects its test
source between the node and sense pins, which are separate nets in the layout.
The picture below is written by `make picture` (generator `layout/picture.py`).

![Readout layout](doc/readout_layout.png)
