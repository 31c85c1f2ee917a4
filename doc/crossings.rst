.. ----------------------------------------------------------------------------
.. crossings.rst  Block benches at the crossings of the ranges
.. ----------------------------------------------------------------------------

=========================
Readout channel crossings
=========================

1 Corners
=========

The sign-off corners pair slow transistors with cold, low supply and
high-resistance passives, and fast transistors with hot, high supply and
low-resistance passives. The specification's ranges also allow the crossings
listed in the following table, which ``make crossings`` runs once outside CI
with ``crossings/crossings.toml``. That file includes the channel's
configuration, so every row and bench of the channel is at hand, and adds the
crossing corners and three block rows of its own.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 12 38

   * - Corner
     - MOS
     - Temp (C)
     - VDD (V)
     - res, cap
     - Reason
   * - ss_cold
     - ss
     - 0
     - 3.0
     - wcs
     - sign-off corner, slow and cold
   * - ff_hot_low
     - ff
     - 85
     - 3.0
     - bcs
     - widest span on the lowest supply
   * - ss_hot
     - ss
     - 85
     - 3.0
     - wcs
     - slow transistors at the hot end
   * - ff_cold_high
     - ff
     - 0
     - 3.6
     - bcs
     - fast transistors at the cold end
   * - sf_typ, fs_typ
     - sf, fs
     - 27
     - 3.3
     - typical
     - C is a ratio of NMOS to PMOS currents
   * - ss_cold_rc_low
     - ss
     - 0
     - 3.0
     - bcs
     - passives against transistors
   * - ff_hot_rc_high
     - ff
     - 85
     - 3.6
     - wcs
     - passives against transistors

VDDD is 1.08 V with VDD at 3.0 V, 1.32 V with VDD at 3.6 V, and 1.2 V at
3.3 V.

2 Benches
=========

Each block runs its shortest bench: ``shifter``, ``mux``, ``dac``, ``comp``,
``esd``, ``operating`` (C, the saturation margins and the three ratios of the
core and OTA schematics) and ``span``. The ``span`` bench trims the nominal
sensor at the corner and reads OUT at pH 4, 7 and 10 through the readout's
extracted layout, the other blocks as schematics. Mismatch is off
(``--samples 0``), so the DAC and comparator figures are those of the
nominal devices.

3 Results
=========

The figures of the run below are listed in the following table, one column a
corner, as printed by ``python3 -m meas.crossings`` from the run's
``spec/values.csv``, and the ``operating`` bench's inl_pct as it prints it in
the run's log. The run was ``make crossings`` on the design of this release
(4 min 50 s on 6 threads). A value outside its row's limit is marked
with an asterisk.

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 8 8 8 8 8 8 8 8

   * - Row
     - tt
     - ss_cold
     - ff_hot_low
     - ss_hot
     - ff_cold_high
     - sf_typ
     - fs_typ
     - ss_cold_rc_low
     - ff_hot_rc_high
     - Limit
   * - core_c (%)
     - 14.84
     - 14.85
     - 15.82
     - 14.60
     - 15.28
     - 15.53
     - 17.54
     - 14.21
     - 18.38 *
     - 12 to 18
   * - core_c at VBIAS 1.98 V (%)
     - 14.33
     - 14.28
     - 15.34
     - 17.30
     - 14.78
     - 14.97
     - 16.96
     - 13.63
     - 17.84
     - 12 to 18
   * - core_c at VBIAS 2.02 V (%)
     - 15.35
     - 15.41
     - 16.29
     - 15.10
     - 15.79
     - 12.19
     - 14.60
     - 10.27 *
     - 15.97
     - 12 to 18
   * - core_margin (mV)
     - 254.7
     - 361.3
     - 52.7
     - 162.6
     - 228.4
     - 356.9
     - 144.2
     - 354.4
     - 62.7
     - >= 50
   * - operating inl_pct (%)
     - 0.55
     - 0.56
     - 0.49
     - 0.84
     - 0.81
     - 0.65
     - 0.60
     - 0.63
     - 0.99
     - <= 1
   * - operating inl_pct at VBIAS 1.98 V (%)
     - 0.63
     - 0.62
     - 0.41
     - 1.63 *
     - 0.88
     - 0.53
     - 0.49
     - 0.73
     - 0.88
     - <= 1
   * - operating inl_pct at VBIAS 2.02 V (%)
     - 0.48
     - 0.69
     - 0.57
     - 0.97
     - 0.74
     - 0.86
     - 0.71
     - 1.32 *
     - 0.51
     - <= 1
   * - span_out_ph4 (V)
     - 2.510
     - 2.439
     - 2.629
     - 2.599
     - 2.478
     - 2.482
     - 2.528
     - 2.433
     - 2.624
     - <= 2.7
   * - span_out_ph10 (V)
     - 1.498
     - 1.559
     - 1.368
     - 1.408
     - 1.528
     - 1.503
     - 1.450
     - 1.558
     - 1.338
     - printed
   * - span_gain (V/V)
     - 3.184
     - 3.040
     - 3.322
     - 3.140
     - 3.282
     - 3.076
     - 3.393
     - 3.023
     - 3.389
     - >= 2.7
   * - mux_on_resistance (ohm)
     - 151.4
     - 167.3
     - 195.6
     - 232.1
     - 115.8
     - 157.0
     - 145.5
     - 167.3
     - 156.4
     - <= 500
   * - mux_leakage (nA)
     - 0.068
     - 0.014
     - 0.304
     - 0.014
     - 0.422
     - 0.073
     - 0.111
     - 0.014
     - 0.422
     - <= 1
   * - mux_break_before_make (ns)
     - 0.294
     - 0.453
     - 0.392
     - 0.505
     - 0.131
     - 0.231
     - 0.358
     - 0.453
     - 0.191
     - >= 0
   * - dac_lsb (nA)
     - 859.8
     - 859.6
     - 860.0
     - 859.4
     - 860.1
     - 859.7
     - 860.0
     - 859.6
     - 860.0
     - printed
   * - dac_dnl_nominal (LSB)
     - 2e-8
     - 1.2e-5
     - 7e-9
     - 3e-9
     - 3.3e-7
     - 2e-8
     - 3e-8
     - 1.2e-5
     - 2e-8
     - <= 0.25
   * - comp_decision (ns)
     - 19.99
     - 21.81
     - 20.51
     - 26.58
     - 15.92
     - 20.96
     - 18.97
     - 21.92
     - 19.98
     - <= 200
   * - comp_idle (nA)
     - 0.342
     - 0.307
     - 0.683
     - 0.330
     - 0.400
     - 0.347
     - 0.341
     - 0.307
     - 0.872
     - <= 10
   * - comp_kickback (us)
     - 0.810
     - 0.968
     - 0.674
     - 0.886
     - 0.706
     - 0.805
     - 0.815
     - 0.691
     - 0.904
     - <= 2
   * - comp_offset_nominal (mV)
     - -0.010
     - -0.010
     - -0.029
     - -0.010
     - -0.010
     - -0.010
     - -0.010
     - -0.010
     - -0.010
     - printed
   * - pad_leakage (nA)
     - 0.173
     - 0.088
     - 0.389
     - 0.088
     - 0.494
     - 0.214
     - 0.173
     - 0.088
     - 0.494
     - <= 1
   * - shifter_delay rise (ns)
     - 1.73
     - 2.43
     - 1.68
     - 2.37
     - 1.17
     - 1.88
     - 1.57
     - 2.43
     - 1.14
     - <= 50
   * - shifter_delay fall (ns)
     - 8.41
     - 9.79
     - 8.47
     - 9.71
     - 7.53
     - 8.29
     - 8.54
     - 9.79
     - 7.60
     - <= 50

The DAC bench feeds its reference from an ideal 6.9 uA source, so its LSB is
that of the bench and not the 0.72 uA that the core's DAC reference gives in
the channel.

4 Misses
========

Every block works at every crossing, and OUT at pH 4 stays below 2.7 V at
ff, 85 C and 3.0 V (2.629 V). The misses are in the core's C and in the
nonlinearity of the short transfer that the ``operating`` bench runs on the
core and OTA schematics:

* C is 18.38 % at ff_hot_rc_high and 10.27 % at ss_cold_rc_low with VBIAS at
  2.02 V, against the 12 % to 18 % band of the core_c rows.
* The nonlinearity is 1.63 % at ss_hot with VBIAS at 1.98 V and 1.32 % at
  ss_cold_rc_low with VBIAS at 2.02 V, against the specification's 1 %.

The C misses at the swapped resistor corners come from the divider that sets
the replica's gate (VRG). It mixes rhigh with an rppd segment for its
temperature term, so the ratio of the two sheet resistances moves VRG by
-4.3 mV and +7.1 mV at bcs and wcs while the MOS corner moves the other way.
At the sign-off corners the resistor and temperature terms cancel. With
VBIAS at 2.00 V the trim ends on code 41 at ss_cold_rc_low and on code 38 at
ff_hot_rc_high, against code 40 at the sign-off corners. The nonlinearity at
ss_hot with VBIAS at 1.98 V misses with C inside its band (17.3 %), so the
least-bow value of C moves at slow and hot, and that cause has not been traced
further. The gain (3.02 V/V at least) and OUT at pH 4 hold at every crossing,
and the core_margin row holds everywhere. These cases stand in
``signoff/pending`` under ``crossing_core_c`` and ``crossing_nonlinearity``.
