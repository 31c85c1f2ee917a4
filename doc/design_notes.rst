.. ----------------------------------------------------------------------------
.. design_notes.rst  Design failures of the channel, causes and fixes
.. ----------------------------------------------------------------------------

=========================
Readout channel design notes
=========================

1 Temperature terms of the pH-7 output
======================================

The drift after a 27 C trim is the difference of two terms: the site current
at a fixed gate voltage, which the loop turns into an output move through M2,
and the source-gate voltage of M2 at a fixed current. Both were measured by the
``tempco`` bench (sensor model at VREF = 0.945 V, pH 7, drain at 0.75 V, and
M2 at 16.9 uA with its well on its source and its gate at 0.35 V). The
following table gives the figures, each from ``signoff sim signoff/channel.toml
tempco`` at the corner named in its row, on the schematic. The temperature is
swept by the bench, so only the process and supply come from the corner.

.. list-table::
   :header-rows: 1

   * - Process (run)
     - Site current 0 / 27 / 85 C (uA)
     - Vsg of M2 0 / 27 / 85 C (V)
   * - tt (``--corner tt``)
     - 19.01 / 19.95 / 21.71
     - 1.626 / 1.650 / 1.696
   * - ss (``--corner ss_cold``)
     - 13.87 / 14.86 / 16.83
     - 1.702 / 1.726 / 1.774
   * - ff (``--corner ff_hot``)
     - 25.82 / 26.59 / 27.94
     - 1.553 / 1.576 / 1.620

The site current rises with temperature at this overdrive (the threshold term
wins over the mobility term), so the trimmed output rises with it, and M2's
source-gate voltage rises as well. Both terms push OUT the same way, and the
replica that makes VGP takes out most of the sum. The sensor's own surface
potential term (psi at pH 7 scales with absolute temperature) is 17 mV of the
42 mV worst move at tt (3.0 V, 85 C).

2 Mismatch record
=================

The comparator and DAC benches were run with ten fixed-seed mismatch samples at
tt, outside CI (``signoff sim signoff/channel.toml comp --corner tt --samples
10`` and the same for ``dac``). The comparator offset at OUTI = 2.1 V had a
sigma of 0.75 mV (largest 1.6 mV) against the plan's 1.5 mV. The DAC's largest
DNL over the samples was 0.094 LSB (sigma 0.026 LSB) against 0.25 LSB, and the
bit weights stayed within 0.5 % of binary. Ten samples give only a rough sigma.
The trim model will run 30.

3 Design failures
=================

Each failure met while designing is listed below with its cause and the fix as
built.

3.1 Bench included in place of a cell
-------------------------------------

Run on its own, a bench named like a cell (the level-shifter bench, later the
comparator bench) was read in place of the cell, because ngspice looks for an
included file next to the including deck first. The benches were renamed
(``shifter.sp``, ``comparator.sp``) so that no bench shares a cell's name.

3.2 No operating point with the real selector and DAC
-----------------------------------------------------

Once ``mux4`` and ``dac6`` replaced their stand-ins, every operating point of
the channel failed with NaN and "timestep too small", while either block alone
converged. The stacked devices of the decoder gates and the many series unit
nodes of the DAC leave nodes that only off devices hold, and the matrix turns
near singular during gmin stepping. A shunt of 1 Tohm on every node
(``rshunt=1e12`` in the simulator options) fixes it. It loads a node by 1 pA/V,
far below the 1 nA leakage budgets.

3.3 DAC range short at the slow corner
--------------------------------------

With the planned LSB of 0.57 uA and a pedestal of 38.5 units, the range bench
gave -149/+142 mV at ss_cold against the specification's +-180 mV. A current
step maps to a smaller step of surface potential where the site overdrive is
small, which is the slow, cold case. The DAC reference (``xmpc`` in the core)
was widened for an LSB of about 0.86 uA at tt, and the pedestal was moved to
40 units (5 sinks mirrored 1 to 8). The low end of VBIAS (1.881 V) sets the
sizing, because the replica current falls faster than the site current there.

3.4 Keeper too weak for the larger pedestal
-------------------------------------------

After the pedestal grew, the loop lost regulation at pH 7 and code 0 (OUTI at
0.12 V, NODE at 0.79 V). About 17 uA more than the site takes must then leave
NODE through the keeper, and the 1u/0.5u keeper could pass it only with OUTI
below ground. The keeper is now 8u/0.5u. With VK at 1.10 V it stays off while
OUTI is above about 0.35 V.

3.5 Power close to the limit
----------------------------

The larger DAC current brought the channel to 0.492 mW at tt against
0.5 mW. The pedestal mirror, which had two input devices for seven outputs,
now has one input device for eight outputs, so its input branch carries one
eighth of the pedestal. The channel now takes 0.479 mW at tt (``power`` bench).

3.6 Gain of trimmed offset sensors
----------------------------------

The trim restores the pH-7 output of an offset sensor, but not its ISFET
operating point. At tt a +150 mV sensor reads with a gain of 1.79 V/V and a
-150 mV sensor with 7.37 V/V, and both bow by more than 10 % of span. This is
not fixed yet (see the design review, case S1).
