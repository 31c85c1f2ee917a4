# nonnernst-trim: pH readout channel with production offset trim

## 1 Design

nonnernst-trim is an analog IP for IHP SG13G2 that reads one of four ISFET sites of a pH
sensor chip. It uses complementary active ISFET readout. The OTA holds the selected ISFET's
drain (NODE) at VDSREF, an NMOS with its gate on VBIAS feeds part of the drain current, and
a PMOS (M2) driven at its source by the OTA absorbs the change of ISFET current with pH. The
surface potential is amplified by the ratio of the two transconductances, about 3.3 V/V at
typical, instead of the Nernst-limited unity gain of a constant-current readout. A 6-bit
current DAC on NODE trims out the sensor's threshold offset in production. The trim logic
binary-searches the code against a target voltage on a tester pin through a clocked
comparator.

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
 trim_ctrl (VDDD): TRIM_GO, CMP_Q -> D[5:0], CMP_CK, DONE, CLIP
```

The blocks are listed in the following table.

| Block | File | Function |
|---|---|---|
| mux4 | `cells/mux4.sp` | 4:1 hv transmission gates in the drain path, decoder with break before make |
| core | `cells/core.sp` | M1, M2 in its own well, keeper, VBIAS divider (VK, VDSREF), replica VGP, DAC reference |
| ota | `cells/ota.sp` | two-stage Miller OTA, PMOS input, 70 uA class-A output source |
| readout | `cells/readout.sp` | core and OTA, the block to be drawn |
| dac6 | `cells/dac6.sp` | 63 unit sinks in binary groups, 40-unit pedestal |
| comp | `cells/comp.sp` | StrongARM comparator with SR latch, output on VDDD |
| esd_out | `cells/esd_out.sp` | rsil series resistor (500 ohm) and hv MOS clamps at the pad |
| ls_up | `cells/ls_up.sp` | VDDD to VDD level shifter |
| channel | `cells/channel.sp` | top cell, with estimated wire loads |
| trim_ctrl | `rtl/trim_ctrl.sv` | SAR trim logic on VDDD |

## 2 Results

The figures below come from the run `signoff run signoff/channel.toml` of this commit, on
the schematic netlists with estimated wire loads and the kit's junction areas. No block is
drawn yet, so no figure comes from an extracted layout, and the model is not built. Each
figure's row, limit and corner are in the following table. A row marked open stands in
`signoff/pending` with its reason.

RESULTS_TABLE

The nominal VBIAS rows (`*_vbias`) repeat transfer, drift and range at 1.881 and 1.919 V.
The offset-sensor rows are the project's own. Their gain and nonlinearity are open, because
the trim restores the pH-7 output of an offset sensor but not its ISFET operating point (see
`doc/design_review.rst`, case S1).

## 3 Ports

The ports of the top cell `channel` are given in the following table.

| Port | Type | Range | Description |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | supply | 0 V | ground, substrate and ISFET sources |
| VDDD | supply | 1.08 to 1.32 V | logic supply |
| VBIAS | analog input | 1.90 V +-1 % | M1 gate, source of every reference and bias current |
| S0 to S3 | analog | near 0.75 V | ISFET site drains |
| OUT | pad | 1.2 to 2.7 V | output through 500 ohm, 10 pF load |
| TGT | analog input | 1.0 to 2.5 V | tester target, test mode only |
| SEL[1:0], D[5:0], CMP_CK | logic input | VDDD levels | shifted up inside each block |
| CMP_Q | logic output | VDDD levels | high when OUTI is above TGT |

VBIAS must be held at 1.90 V within 1 % both during the trim and in use, because VDSREF, VGP
and the DAC reference all scale with it.

## 4 Trim sequence

The trim runs at 27 C and 3.3 V with VREF at the pH-7 equivalent of the sensor bench
(0.945 V) and site 0 selected. The tester applies VBIAS and TGT = V7 + 8 mV, where V7 =
2.00 V, releases reset, holds TRIM_GO high for at least two periods of the 1 MHz clock and waits
for DONE (about 200 us). The result is the largest code with OUTI below TGT. It is held on
D[5:0], and CLIP is asserted when the search ended at code 0 or 63.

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
| Python 3 | bench figures (`meas/`) and their tests |
| IHP SG13G2 PDK under PDK_ROOT | device models |

Two commands do all the set-up on a fresh machine with these tools.

```
make demo    # the whole channel at tt: trim of site 0, then the four sites, table and PNG
make test    # unit tests, logic testbench and synthesis, signoff run on each configuration
```

`make demo` installs matplotlib into `build/venv`, runs the channel bench and prints the site
table. The plot goes to `build/demo/channel_tt.png`. The committed copy
`doc/channel_tt.png` was written by that command (generator `meas/demo.py`).

![Channel at tt](doc/channel_tt.png)

`.ci/run` calls `make test` with an empty HOME after checking the tools. Its wall time on
this machine (8 threads) was CI_WALL_TIME.

## 6 Open items

`signoff/pending` lists every row not met and every part not built yet, with its reason.
`make test` prints it.

## 7 Documents

| Document | Content |
|---|---|
| `doc/design_review.rst` | review findings of the plan, their fixes and the benches that cover them |
| `doc/design_notes.rst` | design failures met so far with cause and fix, temperature terms of the drift |

The topology follows "Improved ISFET readout circuit applicable to pH reading:
characterization and comparison" (L. S. Oliveira de Castro, master's dissertation, 2019,
chapter 5). The sensor model follows the Si3N4 site-binding description of "ISFETs in
standard CMOS technology: design and test" (R. C. dos Santos Wrege, doctoral thesis, 2022,
section 3.2.1).
