.. ----------------------------------------------------------------------------
.. datasheet.rst  pH readout channel with offset trim
.. ----------------------------------------------------------------------------

===============================================
nonnernst-trim: pH readout channel with trim
===============================================

1 Description
=============

The channel reads one of four ISFET sites of a sensor chip on IHP SG13G2 and
amplifies the surface potential of the selected site by about 3.2 V/V, instead
of the Nernst-limited unity gain of a constant-current readout. It uses
complementary active ISFET readout. The OTA holds the selected ISFET's drain
(NODE) at VDSREF. An NMOS (M1) with its gate on VBIAS feeds part of the drain
current, and a PMOS (M2) driven at its source by the OTA absorbs the change of
ISFET current with pH, so the source-gate voltage of M2 moves by the ratio of
the two transconductances times the surface potential. M2 sits in its own
n-well on OUTI, so OUT is referred to ground and does not follow VDD.

A 6-bit current DAC on NODE removes the sensor's threshold offset in
production. The trim logic searches the code against a target voltage on the
TGT pin through a clocked comparator, and a serial port reads the code back and
restores it at power-up. All analog blocks are 3.3 V sg13_hv devices. The
blocks and their connections are shown below.

.. code-block:: text

   sensor sites S0..S3 --[mux4]-- NODE --+-- M1, gate VBIAS             VDD
                          SEL[1:0]       +-- M2 (gate VGP, source and well OUTI)
                                         +-- keeper to OUTI, gate VK
                                         +-- dac6 (63 unit sinks, 40-unit pedestal) <- D[5:0]
                                         +-- OTA in-, in+ = VDSREF
   OTA out = OUTI --- rsil 500 ohm --- OUT pad (hv MOS clamps, 10 pF load)
   OUTI, TGT --> comp <-- CMP_CK,  comp --> CMP_Q
   trim_ctrl (VDDD, CLK): TRIM_GO, CMP_Q, SCK, SDI, LOAD_N --> D[5:0], CMP_CK, DONE, CLIP, SDO

The surface potential of the bench sensor is psi = 53 mV x (T / 300.15 K) x
(pH - 7.5), with its point of zero charge at pH 7.5. OUT falls as pH rises and
rises with the DAC code. After trim, OUT at pH 7 is V7 = 2.00 V.

2 Ports
=======

The ports of the channel are listed in the following table. VREF drives the
reference electrode of the sensor and is not a port of the IP.

.. list-table::
   :header-rows: 1
   :widths: 18 14 18 50

   * - Port
     - Type
     - Range
     - Description
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VSS
     - supply
     - 0 V
     - ground, substrate and ISFET sources
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - logic supply, low side of the level shifters
   * - VBIAS
     - analog input
     - 2.00 V +-1 %
     - M1 gate and the source of VDSREF, VK, VGP, the DAC reference and every bias current
   * - S0 to S3
     - analog
     - near 0.75 V
     - ISFET site drains
   * - OUT
     - pad
     - 1.2 to 2.7 V
     - output through 500 ohm of rsil, hv MOS clamps to VDD and VSS
   * - TGT
     - analog input
     - 1.0 to 2.5 V
     - tester target, test mode only
   * - SEL[1:0]
     - logic input
     - VDDD levels
     - site select
   * - CMP_Q
     - logic output
     - VDDD levels
     - high when OUTI is above TGT at the last comparator clock
   * - CLK
     - logic input
     - 1 MHz
     - trim logic clock
   * - RST_N
     - logic input
     - VDDD levels
     - reset, active low
   * - TRIM_GO
     - logic input
     - VDDD levels
     - a rising edge starts the trim search
   * - DONE, CLIP
     - logic output
     - VDDD levels
     - search finished, search ended at code 0 or 63
   * - SCK, SDI, LOAD_N
     - logic input
     - VDDD levels
     - serial code port, selected while LOAD_N is low
   * - SDO
     - logic output
     - VDDD levels
     - serial code port output, MSB first

D[5:0] and CMP_CK run from trim_ctrl to the DAC and the comparator inside the
IP. After reset D holds code 32 and every other output is low.

3 Operating conditions
======================

The channel meets section 4 under the conditions in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Note
   * - VDD
     - 3.0 to 3.6 V
     -
   * - VDDD
     - 1.08 to 1.32 V
     -
   * - VBIAS
     - 2.00 V +-1 %
     - the same value during the trim and in use
   * - Temperature
     - 0 to 85 C
     - the trim runs at 27 C
   * - OUT load
     - 10 pF
     -
   * - CLK
     - 1 MHz
     -
   * - SCK
     - at most 166 kHz
     - high for at least 4 and low for at least 2 CLK periods
   * - Sensor offset
     - -180 to +180 mV
     - trim range, see section 6 for the figures against offset

VBIAS equals V7. The VGP copy has its source on VBIAS and M2 has its source on
OUTI, which the trim brings to V7, so both run at one source-gate voltage at
pH 7. The trim code depends on VBIAS, which must therefore have the same value
during the trim and in use. The VBIAS rows of section 4 trim and read with
VBIAS at 1.98 V and again at 2.02 V. A part read at another VBIAS than its trim
value is not covered by them.

4 Electrical characteristics
============================

The figures in the following table come from ``signoff run
signoff/channel.toml`` on a clean clone (the run of section 2 of the README)
unless the Run column names another. Every channel figure is simulated with the
readout (core and OTA) from its extracted layout and the other blocks from
their schematics ("extracted" below). "Schematic" figures place the core and
OTA schematics, and "model" figures come from the real-number model with
parameters from block benches at the same corner. A row with samples runs
fixed-seed mismatch at tt.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 10 10 14 22

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Run
   * - Gain, pH 4 to 10 end points (V/V)
     - >= 2.7
     - 3.18
     - 3.04
     - 3.32
     - extracted
     - transfer
   * - Sensitivity at 27 C (mV/pH)
     - >= 143
     - 168.7
     -
     -
     - extracted
     - transfer
   * - Nonlinearity (% of span)
     - <= 1
     - 0.55
     - 0.56
     - 0.50
     - extracted
     - transfer
   * - Nonlinearity at VBIAS 1.98 and 2.02 V (% of span)
     - <= 1
     - 0.63
     - 0.69
     - 0.57
     - extracted
     - transfer
   * - Nonlinearity after the tester trim at 27 C, VBIAS 1.98 to 2.02 V (% of span)
     - <= 1
     - 0.63
     - 0.68
     - 0.57
     - extracted
     - transfer27
   * - Nonlinearity, 10 mismatch samples (% of span)
     - <= 1
     - 1.14
     -
     -
     - schematic
     - operating
   * - pH-7 drift, 3.0 to 3.6 V and 0 to 85 C after a 27 C trim (pH)
     - <= 0.5
     - 0.023
     - 0.038
     - 0.012
     - extracted
     - drift
   * - Settling error 20 us after a site switch, 10 pF (pH)
     - <= 0.02
     - < 0.0001
     - < 0.0001
     - < 0.0001
     - extracted
     - settle
   * - Power (mW)
     - <= 0.5
     - 0.475
     -
     -
     - extracted
     - power
   * - Phase margin, worst state (deg)
     - >= 45
     - 70.8
     - 72.9
     - 67.9
     - extracted
     - loop
   * - Gain margin, worst state (dB)
     - >= 10
     - 12.5
     - 12.3
     - 14.3
     - extracted
     - loop
   * - Whole channel: trim from a supply ramp, then pH-7 reading error (pH)
     - <= 0.2
     - 0.003
     - 0.023
     - 0.007
     - extracted, trim logic in Icarus
     - channel
   * - Whole channel as above with -150 and +150 mV sensors (pH)
     - <= 0.2
     - 0.067
     -
     -
     - extracted, trim logic in Icarus
     - channel
   * - pH-7 error after trim, 30 samples, offsets -150, 0, +150 mV (pH)
     - <= 0.2
     - 0.131
     -
     -
     - model
     - trim_model
   * - pH-7 error before trim, mid code (pH)
     - reported
     - 17.7
     -
     -
     - model
     - trim_model
   * - Model gain against transistors (%)
     - <= 3
     - 0.16
     - 0.15
     - 0.10
     - model, extracted
     - model
   * - Trim range, sensor offset at code 0 (mV)
     - <= -180
     - -202.8
     - -196.8
     - -217.9
     - extracted
     - range
   * - Trim range, sensor offset at code 63 (mV)
     - >= 180
     - 234.6
     - 337.1
     - 205.3
     - extracted
     - range
   * - Half an output LSB at the +150 mV site's slope (pH)
     - <= 0.10
     - 0.114
     -
     -
     - extracted
     - transfer
   * - DAC DNL, 30 samples (LSB)
     - <= 0.25
     - 0.108
     -
     -
     - schematic
     - dac
   * - Comparator offset sigma, 30 samples (mV)
     - <= 1.5
     - 0.90
     -
     -
     - schematic
     - comp
   * - Comparator dynamic offset with the readout driving (mV)
     - +-0.75
     - 0.02
     - 0.02
     - 0.06
     - extracted
     - comp_drive
   * - Pad leakage at 85 C (nA)
     - <= 1
     - 0.17
     - 0.09
     - 0.49
     - schematic
     - esd

The half LSB of the trimmed +150 mV site and the nonlinearity under mismatch
are above their limits. They stand in the pending list of the project with
their reasons. The trim logic passes its self-checking bench around the model
(0 failures in 22770 checks), its reset test in Icarus (0 unknown outputs) and
the kit's stock OpenROAD flow at its slow and fast corners with a 5 % derate
(0 violations, setup slack 798 ns, hold slack 0.117 ns, from ``signoff sim
signoff/channel.toml flow``). The flow's KLayout DRC of the routed block leaves
out the kit's global density rules, which apply to the filled chip. With them
the block alone gives 15 density markers, or 13 with the flow's fill.

The trim error comes from the ``trim_model`` bench. For each of 30 fixed-seed
mismatch samples it simulates the DAC weights and pedestal fed from the
extracted readout's own reference, the comparator's static offset and its
dynamic offset with the readout driving OUTI, and the site, M1 and M2 currents,
fits the model to them and runs trim_ctrl's search on the model for sensor
offsets of -150, 0 and +150 mV. The error is taken at each site's own slope at
pH 7. The worst sample gives 0.131 pH at +150 mV, above the 0.12 pH stretch
row. Before trim (code 32), the +150 mV sensor is held by the keeper with M2
off, so OUT sits near 0.39 V and the reported error is about 17 pH. The
nominal sensor reads about 1.2 pH off at code 32.

5 Tester sequence
=================

The trim runs once per part at 27 C and 3.3 V, with the sensor in a pH-7
buffer and the reference electrode at its nominal voltage (0.945 V for the
bench sensor). The steps are listed below.

1. Apply VDD = 3.3 V and VDDD = 1.2 V with RST_N low, TRIM_GO low, LOAD_N
   high and SCK low, and start CLK at 1 MHz.
2. Apply VBIAS = 2.00 V. Use the same VBIAS source, within 1 %, in use.
3. Select the site with SEL[1:0] and apply the pH-7 buffer.
4. Apply TGT = 2.009 V, which is V7 plus half an output LSB of the nominal
   site. The search keeps the largest code with OUTI below TGT.
5. Release RST_N and wait at least 20 us for the loop to settle.
6. Hold TRIM_GO high for at least two CLK periods. D is cleared and the search
   runs MSB first, 33 CLK periods a bit.
7. Wait for DONE, which rises about 200 us after TRIM_GO.
8. Reject the part if CLIP is high. The sensor offset is then outside the trim
   range.
9. Apply the pH-4 buffer, wait 20 us and require OUT to rise by at least
   0.15 V over its pH-7 value. An open site carries no current, so its search
   still ends near code 63 and it is found only by the missing response. The
   smallest rise of a valid site is about 0.31 V, at +180 mV offset. Return
   to the pH-7 buffer.
10. Read the code over the serial port (section 5.1) and store it off chip.

At every power-up in use, release RST_N (D is then 32) and load the stored
code over the serial port.

5.1 Serial code port
--------------------

The port uses a 6-bit shift register of its own, so D and OUT do not move
while it shifts. It works only while the search is idle, and TRIM_GO is ignored
while LOAD_N is low. A LOAD_N frame that began during a search leaves D alone
when LOAD_N rises. The pins pass through two-stage synchronisers on CLK, so
the timing is given in CLK periods (1 us at 1 MHz) in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Event
     - Action
     - Timing
   * - LOAD_N falls
     - shift register takes D, SDO shows D[5] within 3 periods
     - first SCK rising edge at least 5 periods later
   * - SCK rises
     - register shifts left, SDI enters at bit 0, SDO shows the next bit within 3 periods
     - SCK high at least 4 periods, low at least 2
   * - SCK low
     - tester reads SDO and sets SDI
     - SDI set while SCK is low and held until SCK falls again
   * - LOAD_N rises
     - D takes the shift register
     - at least 2 periods after the last falling SCK edge

To read the code, take LOAD_N low and give six SCK pulses. While SCK is low,
read SDO and drive SDI with the bit just read, then take LOAD_N high. D is
rewritten with its own value, so it never moves. To load a code, shift its
six bits in on SDI, MSB first, and take LOAD_N high. The logic bench runs
both with exactly this timing.

6 Sensor offset
===============

The trim restores the pH-7 output of a sensor with a threshold offset, but not
its ISFET operating point. The gain of a trimmed sensor therefore scales with
its overdrive, and the difference C between the site current and the M2
current at pH 7, which sets the bow of the transfer, moves with the offset. A
gain of 2.7 V/V and 1 % nonlinearity at +-150 mV would need an ISFET overdrive
of 0.8 V and an M2 overdrive above 2.2 V, which a 3.0 V supply cannot hold.
Trimmed offset sensors are characterised in the following table from the
``offsets`` bench (``make datasheet``), on the extracted readout.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Offset (mV)
     - Gain tt (V/V)
     - INL tt (%)
     - Gain ss_cold
     - INL ss_cold (%)
     - Gain ff_hot
     - INL ff_hot (%)
   * - -180
     - pH 4 to 9 only
     -
     - pH 4 to 8.75 only
     -
     - pH 4 to 9.25 only
     -
   * - -150
     - pH 4 to 9.25 only
     -
     - pH 4 to 9 only
     -
     - pH 4 to 9.25 only
     -
   * - -120
     - pH 4 to 9.5 only
     -
     - pH 4 to 9 only
     -
     - pH 4 to 9.5 only
     -
   * - -90
     - pH 4 to 9.75 only
     -
     - pH 4 to 9.5 only
     -
     - pH 4 to 9.75 only
     -
   * - -60
     - 4.208
     - 8.45
     - pH 4 to 9.75 only
     -
     - 3.950
     - 4.81
   * - -30
     - 3.641
     - 3.66
     - 3.667
     - 6.27
     - 3.679
     - 2.98
   * - -20
     - 3.444
     - 2.05
     - 3.375
     - 3.32
     - 3.529
     - 1.84
   * - -10
     - 3.362
     - 1.56
     - 3.142
     - 1.21
     - 3.465
     - 1.47
   * - -5
     - 3.271
     - 0.88
     - 3.150
     - 1.46
     - 3.393
     - 0.95
   * - 0
     - 3.184
     - 0.55
     - 3.040
     - 0.56
     - 3.324
     - 0.50
   * - 5
     - 3.100
     - 1.06
     - 2.936
     - 1.20
     - 3.256
     - 0.50
   * - 10
     - 3.098
     - 1.00
     - 2.839
     - 1.96
     - 3.257
     - 0.46
   * - 20
     - 2.934
     - 2.18
     - 2.737
     - 2.73
     - 3.123
     - 1.31
   * - 30
     - 2.846
     - 2.80
     - 2.632
     - 3.58
     - 3.054
     - 1.77
   * - 60
     - 2.518
     - 5.39
     - 2.253
     - 7.02
     - 2.785
     - 3.72
   * - 90
     - 2.247
     - 7.67
     - 1.947
     - 10.03
     - 2.521
     - 5.75
   * - 120
     - 1.940
     - 10.47
     - 1.651
     - 13.28
     - 2.301
     - 7.56
   * - 150
     - 1.714
     - 12.85
     - 1.401
     - 16.50
     - 2.079
     - 9.52
   * - 180
     - 1.462
     - 15.72
     - 1.161
     - 20.17
     - 1.861
     - 11.60

Where the loop does not regulate up to pH 10, the table gives the pH range
instead: above it OUTI falls below VK, and the keeper can hold NODE with M2
off, so the reading is lost. Gain holds at 2.7 V/V at every corner from
-30 to +20 mV of offset. The nonlinearity grows by about 0.1 % of span a
millivolt of offset, and it also moves by a few tenths of a percent with the
trim residue of each code, so 1 % holds at every corner only for the nominal
sensor within the 5 mV steps of the sweep (at tt from -5 to 0 mV). The
offset window in which every binding row holds is therefore the nominal
sensor alone, and the gain and nonlinearity rows of the specification apply
to it. The drift of trimmed -150 and +150 mV sensors stays below 0.14 pH at
every corner (rows ``drift_offset_low`` and ``drift_offset_high``), and the
trim error row covers -150, 0 and +150 mV.

The pH-7 trim error of section 4 holds for every offset from -150 to +150 mV,
with each site's own slope at pH 7. A two-point calibration at two buffers
removes the slope error of an offset sensor, as usual for pH meters.

7 Curves
========

The plots below are written by ``make datasheet`` (generator
``meas/datasheet.py``) from the transfer, drift, settle and offsets benches at
tt, ss_cold and ff_hot. The trim search is the ``channel`` bench at tt, written
by ``make demo`` (generator ``meas/demo.py``), and the layout picture is
written by ``make picture`` (generator ``layout/picture.py``).

.. figure:: datasheet_transfer.png

   Trimmed transfer of the nominal sensor and its deviation from the end-point
   line.

.. figure:: datasheet_drift.png

   Change of the pH-7 reading over supply and temperature after a trim at
   27 C and 3.3 V.

.. figure:: datasheet_settle.png

   OUT after a site switch from pH 4 to pH 10 and back, into 10 pF.

.. figure:: channel_tt.png

   Trim search from a supply ramp at tt, then the four sites.

.. figure:: datasheet_offsets.png

   Gain and nonlinearity of trimmed sensors against the sensor offset.

.. figure:: readout_layout.png

   Layout of the readout (core and OTA), 49005 um2.
