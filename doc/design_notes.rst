.. ----------------------------------------------------------------------------
.. design_notes.rst  Design failures of the channel, causes and fixes
.. ----------------------------------------------------------------------------

============================
Readout channel design notes
============================

1 Holding C over the corners
============================

After trim the M2 current at V7 is fixed, so C = I_site(pH 7) - I_M2(V7) sets
the bow of the transfer. C is the site current times one minus the product of
three ratios: site to replica, replica to copy (the mirrors of the VGP branch)
and copy to M2. The ``operating`` bench prints the three ratios, C and the
smallest saturation margin of every core and OTA device at pH 4, 7 and 10 on
the schematics of core and OTA. Its device probes need names, so it places
``core`` and ``ota`` from their schematics. The least bow lies near C = 15 %
at every corner, and the nonlinearity grows by about 0.2 % of span for each
point of C away from it.

The first cut moved C from 7.7 % (ss_cold) to 25 % (ff_hot), with a
nonlinearity of 2.13 % and 2.76 % there (design review, findings L1 and L2).
The causes and the fixes as built are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Term
     - Cause in the first cut
     - Fix
   * - copy to M2
     - The copy's source sat on VBIAS (1.90 V) and M2's on OUTI at V7
       (2.00 V), so the ratio was (W2/Wc)(1 + 0.1 V/Vov)^2, +7 % at ss_cold
     - VBIAS is 2.00 V, equal to V7. M2 is eight units of the copy (0.6u/4u),
       so the ratio is 1/8 at the trimmed point. TGT stays a fixed tester
       voltage (V7 + 9 mV). With TGT following VBIAS the C shift of the VRG
       tap had nothing to cancel it and the nonlinearity reached 1.31 % at
       VBIAS 1.98 V (tt)
   * - site to replica
     - A 1.5u replica against the 6u site changes its current ratio by about
       4 % over the corners (narrow-width effect). VRG did not follow the
       pH-7 term of the surface potential (+88 uV/K)
     - The replica has the site's width (6u/7.79u). A 12.5 kohm rppd share
       below VRG gives the divider its temperature term. The rhigh and rppd
       corner spreads move VRG too (by about -1.6 mV with both resistor types
       high and +2.7 mV with both low at 27 C), and at the specification's
       corners the two effects cancel to within 1 mV
   * - replica to copy
     - The 4u/2u VGP sink left saturation at VGP = 0.25 V (ff_hot)
     - Four 12u/4u units a side in weak inversion, saturated down to VGP
       0.17 V. The long L keeps the 0.4 V Vds step to VGP at 0.3 %
   * - replica drain
     - The drain sits at about 0.96 V, not at VDSREF
     - Kept. A drain at VDSREF would need a cascode or an amplifier, and the
       term is a fixed 0.4 % (0.4 +- 0.03 % over the corners at fixed gate),
       taken up in the replica's L

This was the first recorded attempt at the corner nonlinearity. With it,
``signoff sim signoff/channel.toml operating transfer range --corner
tt,ss_cold,ff_hot --schematic`` gave C of 17.3, 14.6 and 15.5 % and a
nonlinearity of 0.77, 0.58 and 0.41 % at tt, ss_cold and ff_hot, with gains of
3.24, 3.03 and 3.31 V/V. The spread left at tt is the trim step. OUT lands
within half an output LSB of V7, which moves the copy-to-M2 ratio by up to
+-2 %. The figures on the extracted readout are in the README.

The mismatch rows (10 samples at tt, same bench, ``--samples 10``) gave C from
11.6 to 18.3 % and a nonlinearity from 0.59 to 1.05 %. The site-to-replica
ratio has a sigma of 2.1 % and the replica-to-copy ratio 0.9 %. The VGP sink
runs in weak inversion for its headroom, where its current mismatch is largest.
Both rows are open.

2 DAC reference and trim range
==============================

The range in millivolts of sensor offset is 63 LSB over the site's
transconductance, which follows the overdrive, while a copy of the replica
current follows its square. With I_LSB as a copy of the replica current the
range bench gave -173/+129 mV at ss_cold against -258/+210 mV at ff_hot. The
DAC reference is now an NMOS at 0.6 V overdrive on the VH tap (1.30 V), which
changes by -16 % and +12 % over the corners. The range bench then gave at
least -188 mV and +218 mV at every corner and VBIAS end.

The range fixes I_LSB near 0.72 uA at tt. Half an output LSB of a trimmed
+150 mV site is then 0.114 pH at tt (``transfer.half_lsb_p150_ph``) against
the budget of 0.10 pH. At 0.66 uA the range at tt fell to -204/+159 mV. A
6-bit DAC gives both only with a reference that follows the site's
transconductance exactly, and this is left open with its row.

3 OTA input offset
==================

The first mismatch run of the operating bench put NODE 10 to 32 mV from
VDSREF, so every sample counted as not regulating. The degenerated input
stage has a Gm of about 5.5 uS, and its 4u/1u tails and 2u/4u loads mismatch
by about 2 %, about 20 mV at the input. The tails are now 10u/21u at 0.8 V
overdrive and the loads two 8u/40u units a side, with the output source on a
bias diode of its own. A pair of 16u/8u a side lowered the offset further but
its source capacitance against the 330 kohm degeneration cut the gain margin
to 10.6 dB, so the pair is two 4u/4u units a side (gain margin 16.7 dB at
ff_hot, phase margin 66.9 deg, from ``signoff sim signoff/channel.toml loop
--corner tt,ff_hot --schematic``). Sixteen to 24 OTA-only samples on a
core-only deck (not kept) put the offset sigma at 2 to 2.7 mV.

4 Branch currents
=================

The power bench gave 0.471 mW at tt (pH 10, the largest of pH 4, 7 and 10),
from ``signoff sim signoff/channel.toml power --corner tt --schematic``,
against 0.479 mW for the first cut. The branch currents at tt and pH 7 are
listed in the following table. They were read from the device currents of the
``operating`` deck at its trimmed point (schematic), and the two rows marked
by difference are the supply current less the other branches.

.. list-table::
   :header-rows: 1

   * - Branch
     - Supply
     - Current (uA)
   * - OTA output source
     - VDD
     - 69.3
   * - OTA tails and bias diodes
     - VDD
     - 19.9
   * - DAC pedestal and its bias (by difference)
     - VDD
     - 33.8
   * - M1
     - VDD
     - 2.6
   * - replica, mirror copy and VGP copy
     - VBIAS
     - 9.5
   * - DAC reference (VH replica and its mirror)
     - VBIAS
     - 11.4
   * - divider and OTA bias resistor (by difference)
     - VBIAS
     - 6.7

VDD carries 125.6 uA and VBIAS 27.6 uA, 0.470 mW in all at pH 7.

The table predates M1's source resistor (section 5.22), which raised M1 to
about 2.9 uA at tt. The power row of the README and datasheet is from the
present circuit.

5 Design failures
=================

Each failure met while designing is listed below with its cause and the fix as
built.

5.1 Bench included in place of a cell
-------------------------------------

Run on its own, a bench named like a cell (the level-shifter bench, later the
comparator bench) was read in place of the cell, because ngspice looks for an
included file next to the including deck first. The benches were renamed
(``shifter.sp``, ``comparator.sp``) so that no bench shares a cell's name.

5.2 No operating point with the real selector and DAC
-----------------------------------------------------

Once ``mux4`` and ``dac6`` replaced their stand-ins, every operating point of
the channel failed with NaN and "timestep too small", while either block alone
converged. The stacked devices of the decoder gates and the many series unit
nodes of the DAC leave nodes that only off devices hold, and the matrix turns
near singular during gmin stepping. A shunt of 1 Tohm on every node
(``rshunt=1e12`` in the simulator options) fixes it. It loads a node by 1 pA/V,
far below the 1 nA leakage budgets.

5.3 DAC range short at the slow corner
--------------------------------------

With the planned LSB of 0.57 uA and a pedestal of 38.5 units, the range bench
gave -149/+142 mV at ss_cold against the specification's +-180 mV. A current
step maps to a smaller step of surface potential where the site overdrive is
small, which is the slow, cold case. The DAC reference (``xmpc`` in the core)
was widened for an LSB of about 0.86 uA at tt, and the pedestal was moved to
40 units (5 sinks mirrored 1 to 8). The low end of VBIAS (1.881 V) sets the
sizing, because the replica current falls faster than the site current there.

5.4 Keeper too weak for the larger pedestal
-------------------------------------------

After the pedestal grew, the loop lost regulation at pH 7 and code 0 (OUTI at
0.12 V, NODE at 0.79 V). About 17 uA more than the site takes must then leave
NODE through the keeper, and the 1u/0.5u keeper could pass it only with OUTI
below ground. The keeper is now 8u/0.5u. With VK at 1.10 V it stays off while
OUTI is above about 0.35 V.

5.5 Power close to the limit
----------------------------

The larger DAC current brought the channel to 0.492 mW at tt against
0.5 mW. The pedestal mirror, which had two input devices for seven outputs,
now has one input device for eight outputs, so its input branch carries one
eighth of the pedestal. The channel now takes 0.479 mW at tt (``power`` bench).

5.6 Gain of trimmed offset sensors
----------------------------------

The trim restores the pH-7 output of an offset sensor, but not its ISFET
operating point. At tt a +150 mV sensor reads with a gain of 1.79 V/V and a
-150 mV sensor with 7.37 V/V, and both bow by more than 10 % of span. This is
out of reach in this topology by the analysis of the plan, section 4 (design
review, findings S1 and L7). The best figures are in ``signoff/pending``.


5.7 Vectors read after a new analysis
-------------------------------------

The transfer bench's one-code step and the range bench's V7 were ``let``
vectors made inside one plot and read after the next ``op`` or ``dc``, which
starts a new plot, so ngspice reported no such variable and the run failed.
Each value is now written as soon as it is made, or made before the first
analysis.

5.8 Negative value in a compose list
------------------------------------

``compose offsets values 0 0 0 -0.18 0.18`` reads ``0 -0.18`` as one
subtraction, so the loop states at codes 0 and 63 took the wrong sensors and
the pH-10 state took -180 mV. The negative entry is now set by its own
``let``.

5.9 Keeper-held state in the stability row
------------------------------------------

With the regulation check that counts OUTI below VK as no reading, the
nominal sensor at code 0 (pH 7) is keeper-held, because the +-180 mV range
needs the DAC to source more than the nominal site draws at code 0. The states
at codes 0 and 63 now take the -180 and +180 mV sensors, which the search
brings to those ends of the code range.

5.10 Mux bench read a missing edge as a gap
-------------------------------------------

The switching times were preset to 0, so a decoder that never released the
old site printed a gap of about +2000 ns. Every time is now preset to a
failing value, a gap counts only when all four threshold crossings ran, and
both halves of each transmission gate are timed.

5.11 Slow sampled DAC runs
--------------------------

The code-step transient took 60 of the 66 s of a DAC run, which made 30
samples too slow for CI. It moved to its own bench (``dac_step``), so the
samples run only the static sweeps.

5.12 Comparator trials at a stale latch state
---------------------------------------------

The first trip-point searches in the readout's drive read the latch before it
had resolved, because an operating point leaves the latch in its initial
state. A trial now counts only where the comparator's internal outputs have
split and CMP_Q is within 20 % of a rail.

5.13 Layout: divider units shorted, guard ring, spacing, trunks, well ties
--------------------------------------------------------------------------

LVS found the degeneration resistor at 40 um against 120 um, because a Metal3
strap crossed its segment pins. The straps now run in the gaps. The guard
ring's bars first overlapped the load and a well (NW.c1, Gat.f, Cnt.j), pSD
between ring bars was 0.24 um against 0.31 um, Metal2 pieces holding one via
were under minimum area (M2.d), and the far ends of long PMOS wells were more
than 20 um from a well tap (LU.a). Each was moved or widened until the kit
deck was clean.

5.14 Wide lines facing each other
---------------------------------

The project's rule script first missed two wide lines facing each other,
because a space check between the metal and its own wide part is shielded by
the wide line's edge. It now measures without shielding and counts each
mirrored pair once. The kit deck's wide-metal rules use the shielded form, so
it can miss that case as well. It was not run on such a case to confirm.

5.15 Slow LU.b check
--------------------

Growing 20 um circles around thousands of ties took 5.5 minutes on a large kit
example. Octagons just inside and outside the circle now settle most of the N+
area by plain sizing, and only the rest is tested against circles. Small
cells take under a second.

5.16 Open-site threshold
------------------------

The plan's tester rule asked for OUT to rise by 0.4 V at the pH-4 buffer after
the trim, so that an open site would be rejected. The logic bench on the model
showed that a valid trimmed +180 mV site rises only 0.31 V at tt, because its
gain falls to about 1.5 V/V, so the rule would have rejected good parts from
about +100 mV of offset. The threshold is now 0.15 V, and the logic bench
checks that every offset from -180 to +180 mV rises by at least that much and
the open site does not.

5.17 Negative values in a compose list
--------------------------------------

The first offsets bench gave its offset list to ``compose ... values`` with
negative numbers, which ngspice reads as one subtraction, so the sweep held
one sensor at -630 mV and lost the negative half. The list is now built from
non-negative steps and shifted with ``let``.

5.18 Port timing at the synchronisers
-------------------------------------

A reading of the port timing found that a tester echoing SDO into SDI with the
first SCK edge 2 CLK periods after LOAD_N would read a stale bit, because the
register takes D only after the synchronisers. The datasheet now gives 5
periods before the first edge, SCK high for 4 periods and low for 2, with SDO
read while SCK is low, and the logic bench reads back with that timing.

5.19 Channel operating points with the source-referred trim
-----------------------------------------------------------

A first cut of the source-referred trim of the plan (pH Readout Channel
with Production Offset Trim: Architecture, sections 1 and 3: srcdrv, dac6
making V_SET and VDSREF through a reference string, M1 on a diode stacked on
VDSREF) was built, but it is not part of this tree, for the failures of this
section and the next; signoff/pending lists it as not built.

With dac6 making V_SET and the source driver copying it onto SRC, every
operating point of the whole channel needs dynamic gmin stepping (about 8 s
at tt), and a DC sweep over the code needs it again at every point, because
Newton's first step after a code change ends in NaN on every node ("trouble
with node s0"). The DAC alone, and the readout fed by a bench V_SET that
steps, converge directly from the previous point, so the failure needs both
the level shifters' flip and the source driver's loop in one solve. A
transfer run of five trimmed sensors did not finish in 30 minutes with the
code swept in one DC run, and took about 7 minutes with one operating point
per search step. The cause inside the models is not found yet. The next
attempts are a DAC netlist with fewer devices (the 35 top units as one
device), the operating bench as a readout block bench fed by V_SET levels,
and a search for the element that returns NaN.

5.20 Whole-channel operating points at ss_cold
----------------------------------------------

At ss_cold (ss, 3.0 V, 0 C, wcs passives) the whole channel's operating point
fails dynamic gmin, true gmin and source stepping at some codes, and ngspice's
transient fallback of 10 us then returns an unsettled state that a search
would read as an output: at code 16 VR sat at 0.757 V against VTAP 1.332 V and
OUT at 0.454 V, where a settled run gives 1.732 V. The same six codes (0, 16,
31, 32, 38, 63) converge at tt and ff_hot in about 10 s each. At ss_cold the DAC
alone converges at codes 16 and 38, and at code 16 so do the readout fed by
fixed V_SET and VDSREF and the channel without either the comparator or the
pad network.

Runs of the whole channel at ss_cold (the operating bench's netlist and
sources, one operating point a code; the count is of points that ended in
the transient fallback, out of the codes run):

- Default options: 4 of 6. gminfactor 3: 4 of 6; gminfactor 2: 2 of 3;
  gminfactor 1.5: 1 of 3; gminsteps 50: 6 of 6; gmin 1e-10: 4 of 6;
  gminsteps 0: 3 of 3; itl1 1000, reltol 1e-3 or KLU: code 16 fails.
- Nodesets of the DAC's code-independent nodes from a DAC-alone run: 4 of 6;
  of the comparator's hold latch: 3 of 6.
- A longer transient fallback (500 us, 1 ms): 4 of 6, settled where it
  finishes, but two or three points stop with 'timestep too small'. With
  supply ramping (``optran 1 1 0 200n 200u 50u``): 4 of 6 in the fallback,
  five of them settled and code 31 failed, about 55 s a point.
- A DC sweep of VDD from 0 to 3.0 V at each code: right end points, 7000 to
  15000 iterations a code.
- Ideal resistors in place of the DAC's rhigh: 1 of 6; in place of every
  kit resistor of the channel: 1 of 6.
- Every ls_up replaced by an ideal shifter (two tanh sources): 0 of 6, about
  12 s a point, the same OUT as the converged transistor runs. Only the DAC's
  six replaced: both of the first two codes need the fallback and code 16
  fails (the run was stopped there); only the comparator's and the
  mux's: 2 of 6. Weaker latch loads (0.5u/5u): 1 of 6. A static shifter
  with a 1.2 uA load in place of the latch: 2 of 6, and two of the first
  four codes fail at tt as well, so it was not kept.

Cause: not found. The solve of the whole channel, with its nine latching
level shifters, the comparator's hold latch and the DAC's 450 PSP devices,
is ill-conditioned at ss_cold, and no option or shifter tried makes every
point converge. No bench figure of the source-referred trim at ss_cold is
trusted until every operating point of it converges without the transient
fallback, and the trim does not land before that. Next: find which shifter
nodes carry the failing Newton steps (the ideal shifter removes both their
internal nodes and their latch), and a bench check that fails on any
transient fallback.

5.21 Trim search at the corner's temperature
--------------------------------------------

The drift bench set 27 C with ``option temp`` before the bench trim search,
but the search resets the circuit before every step, and a reset restores the
deck's own temperature. The drift rows therefore trimmed at the corner's
temperature (0 C at ss_cold, 85 C at ff_hot) and only the supply was at 3.3 V.
The search now sets the trim temperature again after each reset, from the
deck's ``trimtemp``, which the drift and transfer27 benches set to 27 C.

5.22 Tester trim off the least-bow code at ss_cold
--------------------------------------------------

The transfer27 bench trims the nominal sensor as the tester does (27 C,
3.3 V, VDDD 1.2 V, VBIAS as in use) and reads it at the corner. At ss_cold
with VBIAS at 1.98 V the search ended on code 39 and the nonlinearity was
1.38 % of span, where code 40 gives 0.70 %. The bow moves by about 0.7 % of
span per code at ss_cold, so code 40 is the only code that holds 1 % there at
every VBIAS (runs of the channel deck with the code set, schematic readout,
codes 38 to 42: 2.90, 1.38, 0.70, 1.43 and 2.14 % at 1.98 V).

At a fixed code OUT falls by 0.36 mV for each millivolt of VBIAS at the trim
condition (ss, 27 C, 3.3 V). About half of it is M1, whose current rises by
2.7 % per 10 mV of VBIAS, and half is VGP. The replica follows the VRG tap,
so the copy current rises by 2.8 % per 10 mV and its source-gate voltage by
1.19 times the VBIAS step, while the site's gate does not move. OUT at code
40 is +5.1 mV from TGT at 1.98 V and -8.8 mV at 2.02 V, and code 41 is
+12.1 mV at 2.02 V. The corner-trimmed rows at ss_cold (0 C, 3.0 V) add a
second window, because OUT at a fixed code is 6.5 mV lower at 0 C than at
27 C, and code 41 is only +5.9 mV from TGT there at 2.02 V. Together the two
trims need the code-40 window to span 20.5 mV of OUT against an LSB of
19.2 mV.

Moving the replica alone was the first attempt. At 7.72 and 7.69 um it moves
OUT at every code by about -7 and -9 mV, which put the 27 C trim on code 40
at every VBIAS and corner, but the ss_cold transfer bench with VBIAS at
2.02 V then trimmed at 0 C to code 41 and read 1.21 %.

The fix as built narrows both windows, so that one replica length centres
them. M1 is 2.4 um wide with a 12 um rhigh source resistor. The resistor's
temperature coefficient gives M1 about the site's, so M1's share of the site
current stays at 0.145 to 0.143 from 0 to 85 C at ss and 0.144 to 0.146 at tt,
where it fell from 0.143 to 0.121 at ss before (M1 and the site alone, NODE at
VDSREF). It also lowers M1's VBIAS coefficient from 2.7 to 2.0 % per 10 mV.
With the code set on the channel deck (extracted readout), OUT at code 40 at
ss moves 2.3 to 3.5 mV from 27 C to 0 C and 12.7 mV over the VBIAS range, and
the replica at 7.79 um puts code 40 inside the window at both trim conditions.
Code 40 then sits 3.1 mV below TGT at the worst of the 27 C trims (VBIAS at
1.98 V) and code 41 2.8 mV above it at the worst of the 0 C trims (2.02 V).
At tt code 39 holds 1 % as well at 1.98 V (0.90 %), and code 41 is 5.7 mV
above TGT at 2.02 V. ff_hot holds 1 % on codes 40 and 41. A comparator offset
of 2 mV, about twice the comp_offset sigma of 0.9 mV, still leaves ss_cold on
code 40. The VGP part of the VBIAS coefficient stays, because the replica
cannot tell a VBIAS step on its tap from a threshold shift of the site, which
it must follow over the corners.

The change costs margin elsewhere. The least gain margin of the loop bench
fell from 15.0 to 12.3 dB (limit 10 dB) and the least phase margin is
67.9 deg (67.0 deg before), on the extracted readout. The cause of the gain
margin change has not been traced. The smallest core saturation margin at
ff_hot fell from 57.3 to 52.7 mV (limit 50 mV).
Under mismatch C spans 12.3 to 18.8 % and the nonlinearity reaches 1.14 % over
the 10 samples at tt, against 11.6 to 18.3 % and 1.05 % before, and both rows
stay open.
