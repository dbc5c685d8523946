Design notes
============

These notes set the measured figures of strathmix beside the budgets of the
plan. The run that made each figure is named with it. "Sign-off run of
d0e0cb7" means ``make test`` run as ``.ci/run`` on a clean clone of
d0e0cb7, which runs ``signoff run`` on all six configurations at the five
corners with the whole strathmix_analog drawn and extracted (capacitance
only). That is the circuit re-centred for slow HBTs with low-value
resistors (see "Resistor corners"). Sections that name the sign-off run of
95fffc0 hold figures of the circuit before it, with a 173 ohm rhigh LO
damper, an RF balun of 80 pH over 110 pH halves and LO balun halves of
150 pH, at four corners. Sections that name the earlier "sign-off run" mean
the run of b00c3ff, where only the core was drawn and the bias bank, level
shifters and clamp were transistor schematics, and their figures belong to
that circuit. The passives are lumped models with a Q of 10.
"Stages run" means ``make stages`` and "crossings run" ``make crossings``,
each named with the tree it ran on. A "design-time run" is a
single ``signoff sim`` of a project bench, and says which netlist it used.

How the chain works
-------------------

The RF balun turns the 50 ohm single-ended input into a differential drive on
the RF pair's bases. A centre-tapped shunt inductor from base to base
resonates the base capacitance near 60 GHz, and its centre tap and the
balun's both sit on vb_rf, which carries 1.5 pF of decoupling. The LO balun
drives the push-push pair, whose collectors carry rectified LO pulses at
twice the LO frequency. These reach the RF pair's emitters through the
tuning line, so the pair's transconductance is switched at 2LO and the RF
tone mixes down to 1 GHz on the collectors. Emitter followers with
degenerated tails buffer the IF into the 50 ohm load.

We kept the plan's sizes except where noted. The push-push pair has 12 units
a side, each over its own rhigh emitter resistor of about 170 ohm, and the
VBE-mirror reference unit sits over the same resistor, so every unit idles
at 50 uA. The LO balun has 130 pH halves, into a 139 ohm rsil damper
across the LO pins inside the drawn block (see "Hard blocks"), and the RF
balun a 130 pH primary over 55 pH halves (see "Resistor corners"). The
shunt inductor is one coil with
coupled halves instead of two separate inductors, and the tuning line is
10 pH, both to hold 2LO leakage down. The i_ef mirror gives 115 uA, so that
the tail reference unit keeps its 100 uA after the tail bases take theirs.
The design failures say how each of these came about.

Conversion gain by stage, tt, 60 GHz
------------------------------------

The stages run (``make stages`` on tree d0e0cb7, whole block extracted)
prints each stage's signal as the power it would put into 50 ohm, so a
stage's gain is the difference of two lines. The bases and the collectors
are differential, the bases at 60 GHz and the collectors and outputs at
1 GHz. The reference is the -30 dBm available at rf_in (10 mV peak across a
matched port).

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget, tt
     - Measured, tt
   * - RF balun loss
     - -1.5 dB
     - see below
   * - Input network step-up (balun, shunt inductor, base resonance)
     - +8 dB
     - +2.7 dB with the balun (bases at -27.3 dBm)
   * - Mixing stage, bases to collectors
     - +9.5 dB
     - +11.0 dB (collectors at -16.3 dBm)
   * - Losses at 60 GHz not counted above
     - -3 dB
     - inside the two lines above
   * - Emitter followers into 50 ohm
     - -3.3 dB
     - -3.7 dB (outputs at -20.0 dBm)
   * - Total
     - +9.7 dB
     - +10.0 dB (sign-off run of d0e0cb7, conv at tt)

The input network and balun together give 3.8 dB less than the plan's
balun and step-up lines. The stages run reads the port at -29.3 dBm of
voltage, nearly the -30 dBm of a matched port, so little of the available
power is reflected. The RF balun alone loses 2.8 dB between 50 ohm ports at
60 GHz (balun bench, same run). The mixing stage gives 11.0 dB against the
plan's 9.5 dB less 3 dB of unlisted losses, so 4.5 dB more than planned.

Gain over corners
-----------------

From the sign-off run of d0e0cb7 (conv bench, LO at 0 dBm, and lodrive
bench, LO at -2 and +2 dBm, all at 60 GHz unless named), whole block
extracted:

==============  ========  ========  ========  ================  ================
Corner          57 GHz    60 GHz    64 GHz    60 GHz, -2 dBm    60 GHz, +2 dBm
==============  ========  ========  ========  ================  ================
tt              9.72 dB   10.00 dB  10.13 dB  8.51 dB           10.90 dB
slow_cold       7.56 dB   7.83 dB   8.08 dB   6.47 dB           8.77 dB
slow_hot        8.90 dB   9.00 dB   8.83 dB   7.14 dB           10.18 dB
fast_hot        11.06 dB  11.43 dB  11.67 dB  9.93 dB           12.06 dB
slow_hot_low_r  6.92 dB   6.95 dB   6.59 dB   5.08 dB           8.12 dB
==============  ========  ========  ========  ================  ================

The drawn core's own row, core_gain_60 in ``signoff/core.toml``, runs with
the other blocks as schematics and without the pin straps, and gave 7.52 dB
worst at slow_hot_low_r (10.54 dB at tt).

Each gain row keeps at least 1 dB over its limit on the whole extracted
block:

=====================================  ========  ========  ========
Row                                    Limit     Worst     Margin
=====================================  ========  ========  ========
gain_60_typ (tt)                       7 dB      10.00 dB  3.00 dB
gain_60                                4 dB      6.95 dB   2.95 dB
gain_57                                3 dB      6.92 dB   3.92 dB
gain_64                                3 dB      6.59 dB   3.59 dB
core_gain_60 (core alone)              4 dB      7.52 dB   3.52 dB
block_gain_60 (strathmix_analog)       4 dB      6.95 dB   2.95 dB
gain_60_lo_weak (project, -2 dBm LO)   4 dB      5.08 dB   1.08 dB
=====================================  ========  ========  ========

The plan asked 1.5 dB over each of the specification's gain rows, and each
keeps it at the five corners. The project's weak-LO row keeps 1.08 dB. It
is the tightest, because the unit peak row bounds the LO swing from the
other side (see "Resistor corners").

Resistor corners
~~~~~~~~~~~~~~~~

The kit's resistors, MIM capacitors and HBTs have corners of their own.
slow_hot_low_r takes the slow MOS and HBTs with the resistors at their
low-value end, the MIM at its high end, 2.375 V and 85 C. The gain follows
the 150 ohm rsil loads, which are 152 ohm there against 202 ohm at
slow_hot, so this is the low end of the gain. The design failures give the
circuit's figures there before the changes below, and how each type's share
was split.

Three changes re-centred the macro. The RF balun went to a 130 pH primary
over 55 pH halves, which matches the pumped bases to 50 ohm (10.5 to 19 dB of
RF return loss over the band at every corner in the ``make curves`` run,
where it was 4.6 to 7.2 dB), so the slow HBTs' larger base capacitance no
longer costs the top of the band. The LO damper is rsil, 139 ohm at tt,
whose resistance rises with temperature: 142 to 185 ohm at 85 C, where the
slow HBTs need the swing, and 96 to 124 ohm at -40 C, where fast HBTs peak
highest. The LO balun's halves went to 130 pH, which sets the swing between
the weak LO at slow_hot_low_r and the strong LO at fast_hot. The design
failures list the trials behind each value.

The damper keeps a single type, so its process spread follows the loads':
at low-value resistors and -40 C it is lowest, and there the gain with a
-2 dBm LO is the lowest of every case run, 4.22 dB (``make crossings``,
section "Range crossings").

LO drive
--------

The first whole circuit had the push-push units' emitters on gnd, so the
pair sat on the exponential part of its transfer. With the LO 2 dB weak the
gain fell to 3.1 dB at slow_hot, and with it 2 dB strong a unit peaked at
2.75 mA at ff, 2.625 V and -40 C (lodrive bench, design-time runs on the
schematic). Each unit now has its own rhigh emitter resistor, so its pulse
current follows the LO swing nearly linearly. rhigh's resistance falls by
about 0.23 % a kelvin, which strengthens the degeneration at -40 C, where
the transfer is sharpest, and weakens it at 85 C, where it is softest.
rsil emitter resistors, whose resistance rises with temperature, did not
widen the window (see the design failures).

From the sign-off run of d0e0cb7 (lodrive bench, whole block extracted),
the largest unit peak with the LO at +2 dBm. The push-push units are probed
by name. The RF pair's units are parallel, and the extraction keeps them
but not their names, so their mean is taken from the tuning line's current
over 16 units.

==============  ======================  ======================
Corner          push-push unit, peak    RF pair, mean unit peak
==============  ======================  ======================
tt              1.05 mA                 0.89 mA
slow_cold       0.80 mA                 0.72 mA
slow_hot        0.95 mA                 0.79 mA
fast_hot        1.36 mA                 1.11 mA
slow_hot_low_r  1.07 mA                 0.87 mA
==============  ======================  ======================

The rsil damper takes least of the swing when hot, so the hot corners peak
highest and slow_cold lowest. fast_hot sets the LO window's strong end.

The LO balun's 0.5 dB of imbalance shows in the pair. The lo_p units peak
about 17 % higher than the lo_n units, 1.36 mA against 1.16 mA at fast_hot.
A single RF-pair unit runs above the mean
when the RF swing adds to the 2LO pulse. In design-time runs on the
schematic with a +2 dBm LO, before the damper, where the units keep their
names, the largest RF unit (XQ2_1) peaked 5 % above the mean at fast_hot
and 7 % above it at tt, still under the push-push units. At ff, 2.625 V and -40 C, the case of the review, the crossings run
gives the figures under "Range crossings".

DC power
--------

From the sign-off run of d0e0cb7 (power bench, tt, acceptance stimulus,
whole block extracted):

================================  ===========  ===========
Branch                            Budget       Measured
================================  ===========  ===========
avdd, every branch of the macro   14.8 mA      15.72 mA
iref pin, from avdd               0.1 mA       0.10 mA
dvdd                              0            1.7 nA
Total power                       37.3 mW      39.6 mW
================================  ===========  ===========

The macro draws 0.9 mA more than the plan. The push-push pair has 24 units
at 50 uA of idle current, and the follower tails run 4.9 mA a side at tt.
The total stays 8.4 mW under the 48 mW limit.

Follower tail current
---------------------

The tail reference unit (XQref_ef) and the bases of the twelve tail units
hang on the same i_ef line, so the tail bases take part of the current meant
for the reference. With 100 uA on i_ef the reference unit got 88 uA at tt
and the tails ran 4.2 mA a side against the plan's 5 mA. The bias bank now
has a third PMOS in the i_ef mirror (XMef3, 15 uA), which is about what the
tail bases take at tt, so i_ef is 115 uA and the reference unit gets its
100 uA back.

The branches bench holds the LO and RF off and averages over 25 to 30 ns,
after the self-heating has settled. Design-time runs on the extracted core,
no mismatch:

==========  ========  ===============  ===============  ===================
Corner      i_ef      reference unit   tail, each side  push-push unit, idle
==========  ========  ===============  ===============  ===================
tt          116.1 uA  100.8 uA         4.93 mA          48.1 uA
slow_cold   114.2 uA  100.1 uA         4.86 mA          46.9 uA
slow_hot    113.3 uA  83.1 uA          4.02 mA          43.7 uA
fast_hot    117.8 uA  105.9 uA         5.19 mA          50.5 uA
==========  ========  ===============  ===============  ===================

The extra current is fixed, while the base current follows the HBTs' current
gain, so slow_hot still runs 20 % low (the bases take 30 uA there) and
fast_hot 4 % high. A beta helper between the reference unit's collector and
the tail base line would hold every corner, but it sits in the core and
needs a stability run of its own. The gain at slow_hot has 3.6 dB of margin
without it.

Headroom and breakdown
----------------------

The vce bench holds the LO off at 2.625 V and runs at -40 C and 85 C at every
corner, which covers the plan's fast_hot case and the cold case at high
supply. From the sign-off run of d0e0cb7, the largest VCE of any enabled
HBT is 1.46 V (slow_hot_low_r process at 85 C, in a follower tail, whose
rsil degeneration is lowest there), against the kit's 1.6 V. The fast_hot
process at -40 C gives 1.41 V, also in a tail. vb_rf is 2.08 to 2.10 V at
2.625 V.

IF response
-----------

From the sign-off run of d0e0cb7 (ifbw bench, tones at 59.5 and 63 GHz
with the LO at 29.5 GHz):

==============  ================  ================  =======
Corner          Gain, 0.5 GHz IF  Gain, 4 GHz IF    Droop
==============  ================  ================  =======
tt              9.97 dB           9.21 dB           0.75 dB
slow_cold       7.82 dB           7.14 dB           0.68 dB
slow_hot        9.03 dB           7.56 dB           1.46 dB
fast_hot        11.38 dB          10.70 dB          0.67 dB
slow_hot_low_r  6.97 dB           5.95 dB           1.02 dB
==============  ================  ================  =======

The limit is 3 dB. The load pole is set by 150 ohm and the drawn collector
capacitance (about 32 fF of wiring a side, plus the devices), and at
slow_hot, where the loads are largest, it takes most of the droop. The
matched input network is flat between 59.5 and 63 GHz. The 30 fF collector bypass of the first circuit is gone, since on the
extracted core it took the droop to 2.73 dB at slow_hot.

2LO leakage
-----------

From the sign-off run of d0e0cb7 (leak bench, 10 fixed-seed mismatch
samples a corner, LO at 29.5 GHz, and the leak_28 and leak_31p5 benches at
slow_cold):

======================  ===========  ===========
Case                    Worst        Median
======================  ===========  ===========
tt                      -45.7 dBm    -48.7 dBm
slow_cold               -47.9 dBm    -50.5 dBm
slow_hot                -45.3 dBm    -47.9 dBm
fast_hot                -43.5 dBm    -47.1 dBm
slow_hot_low_r          -44.5 dBm    -47.2 dBm
slow_cold, 28 GHz       -47.9 dBm    -51.4 dBm
slow_cold, 31.5 GHz     -46.7 dBm    -49.6 dBm
======================  ===========  ===========

The limit is -40 dBm. The plan's target was -50 dBm in every sample, and the
worst samples miss it by 2 to 6.5 dB. The common-mode 2LO current in the RF
bases is 1.11 to 1.73 mA peak over the 50 samples at 29.5 GHz (icm_2lo_a).
Mismatch of the RF pair turns it into a differential current, and the input
network, matched over the band, carries it to rf_in as it carries the RF.
Against the run of 95fffc0, at the four corners that both ran, the median
rose by 0.9 to 2.8 dB and the worst sample fell by 0.7 to 2.5 dB. The RF and LO
baluns' imbalance is 0.5 dB and 5 degrees at 60 and 29.5 GHz.

Power-down and wake-up
----------------------

From the sign-off run of d0e0cb7 (pd bench, 85 C, iref and dvdd included):

==============  ==============  ==============
Corner          clk stopped     clk running
==============  ==============  ==============
tt              0.17 uA         1.30 uA
slow            0.13 uA         1.11 uA
fast_hot        0.38 uA         1.73 uA
slow_hot_low_r  0.13 uA         1.11 uA
==============  ==============  ==============

The pd row runs at 85 C, so slow_cold and slow_hot give the same run. The
clock-gating cell (sg13g2_lgcp_1) takes most of the clk-running figure,
1.23 uA of dvdd at tt, because its own clock input still switches. The
macro's avdd and iref part is about 0.07 uA at every corner with clk running,
under the plan's 1 uA target.

From the sign-off run of d0e0cb7 (wake bench), en to ready is 90.1 to
90.2 ns at every corner with en rising 0.3 ns after a clk edge, the worst
phase. The clamp releases 9.94 to 9.95 ns before ready. At ready every branch checked is
within 0.008 % of its average 160 to 210 ns later: the avdd total, the iref
pin, the drop across each side's IF loads (which carries the RF pair's
current), one unit of each side of the push-push pair and of the tails
(which carry the followers' current), and both reference units. The RF
pair's and followers' units have no names in the extracted core, so they
are read through those branches. Before the wake the bench sits in
power-down with 0.1 to 0.2 uA on avdd.

Bias switch edges
-----------------

The bias bank takes both polarities from its level shifter. bias_on closes
the iref switch, releases the PMOS gate line and turns on the vb_rf divider.
bias_off turns on the pull-downs of ref_n, i_lo and i_ef and opens the PMOS
output switches. Each output of the first level shifter was an inverter on
one latch node. The output whose latch node is pulled down by the input
transistors always moved first, and the other one followed about 0.4 ns
later, once the weak latch load had pulled its node up. Both edges were
therefore make before break. At power-down the pull-downs came on while the
mirror still ran, and at wake-up the iref switch closed onto the reference
pull-down.

The outputs are now a cross-coupled pair of NOR gates, each gated by the
other output, so neither output rises until the other has fallen. The wake
bench prints the smaller of the two gaps at half of avdd
(bias_switch_gap_ns, positive for break before make) and the largest total
current of the three pull-downs between the enable edge and ready
(pulldown_peak_ua). The lines are already at their off rails then, so this
current is what a pull-down takes from a source that is already on.

==========  ================  ===============  ==================  =================
Corner      gap, inverters    gap, NOR pair    pull-down peak,     pull-down peak,
                                               inverters           NOR pair
==========  ================  ===============  ==================  =================
tt          -0.42 ns          0.19 ns          274 uA              15 uA
slow_cold   -0.45 ns          0.21 ns          259 uA              14 uA
slow_hot                      0.26 ns                              9 uA
fast_hot                      0.18 ns                              16 uA
==========  ================  ===============  ==================  =================

The NOR pair columns are from the sign-off run. The inverter columns are
design-time runs of the wake bench on the schematic, before the change, at
tt and slow_cold only. The harm of the overlap was small. A design-time copy
of the wake bench that also saved every switch current showed about 0.08 pC
through the reference pull-down at each edge, at a peak of 0.25 to
0.29 mA. The NOR pair delays bias_on at wake-up by about 0.8 ns, and en to
ready stays at 90.1 to 90.2 ns. The clamp's level shifter is the same cell,
so the clamp's two gates also break before make.

IF clamp
--------

The clamp is a transmission gate across if_p and if_n. The sequencer turns
it on as en falls and releases it at count 6, one cycle before ready. With
the LO and RF off and no mismatch the outputs are symmetric, and the wake
bench reads a few microvolts while clamped. With mismatch the outputs settle
to an offset of a few millivolts, and the wake-up passes through a phase of
its own on the way. The followers and tails come up about 10 ns before the
mixing stage, and for that time the outputs carry the followers' offset
alone, often with the other sign.

The followers' output resistance is about 10 ohm a side, so a clamp of about
50 ohm at slow_cold only cuts a differential to three quarters. That sets
the clamp's job. In power-down it ties the outputs together. During the
wake-up it holds back a share of whatever differential the followers put
out, a quarter at slow_cold and up to 0.55 at ff, 2.625 V and -40 C, where
its MOS devices are strongest. At release a DC-coupled next stage sees one
step, that share of the settled offset, so never more than the offset that
it must take in steady state anyway. The step has settled to within about
5 % of itself by ready, one clock cycle later, and what is left is the slow
creep of the HBTs' self-heating. A larger clamp would hold more, move more
of the offset into the step and load the IF response.

The wake bench prints the largest differential from the enable edge to the
release (if_clamped_v), the largest change of the differential from 2 ns
before the release to 100 ns after ready (if_step_mv), the settled offset
(if_offset_mv), the share of the one in the other (if_step_share), and what
is left of the step at ready (if_ready_error_pct). The clamp_hold_share row
asks for a share of at least 0.1 over 3 mismatch samples at every corner,
which shows the clamp working. Without mismatch the offset is about zero and
the share means nothing, so the row is judged on the samples alone. Over
those 12 samples of the sign-off run the share was 0.24 to 0.48, the step
0.07 to 1.47 mV and its rest at ready 2.2 to 3.7 %. A wake without
the clamp is run with ``--at clamp_released=1``, a bench parameter that
holds the macro's clamp input low.

Wake bench at slow_cold, 10 mismatch samples, extracted core, design-time
runs with the clamp and with clamp_released=1:

======  ==============  ================  ================  ============  ======
Sample  settled offset  before release,   before release,   step at       share
                        clamp on          clamp released    release
======  ==============  ================  ================  ============  ======
1       1.00 mV         1.24 mV           1.68 mV           0.33 mV       0.33
2       0.28 mV         0.25 mV           0.34 mV           0.07 mV       0.24
3       2.55 mV         1.99 mV           2.55 mV           0.70 mV       0.28
4       3.76 mV         2.94 mV           3.77 mV           0.88 mV       0.23
5       6.15 mV         4.76 mV           6.15 mV           1.49 mV       0.24
6       6.08 mV         4.77 mV           6.08 mV           1.48 mV       0.24
7       5.71 mV         4.49 mV           5.71 mV           1.31 mV       0.23
8       0.08 mV         0.46 mV           0.63 mV           0.02 mV       0.24
9       0.29 mV         0.25 mV           0.42 mV           0.07 mV       0.25
10      1.83 mV         1.42 mV           1.82 mV           0.44 mV       0.24
======  ==============  ================  ================  ============  ======

"Before release" is the largest differential from the enable edge to the
release. With the clamp released the step is under 6 uV in every sample.
The offset itself is 3.6 mV rms over these samples, so a next stage must
expect about 10 mV of offset at three sigma whatever the clamp does.

A clamp across the RF pair's collectors, where the source is 150 ohm, would
hold more for its width, but its capacitance would land on the load pole
that sets the IF response, and it would need a core port.

Layout
------

Every analog block is drawn, each by its own script in ``layout/``, and
``layout/macro.py`` places the four cells by reference in strathmix_analog,
the hard block that the chip takes with its LEF. The sequencer wake_seq is
the second hard block, routed by the stock flow. The baluns, the shunt
inductor and the tuning line stay lumped models outside both blocks.

Hard blocks
~~~~~~~~~~~

.. image:: strathmix_analog_layout.png
   :width: 45%

strathmix_analog is 117.62 by 274.39 um. The core fills the lower
197 um with its push-push pair at the bottom and its RF pair above it. The
IF clamp sits in a row above the core's channel, and the bias bank and the
two level shifters in the top row, under the north edge that faces
wake_seq. rf_p and rf_n run straight out of the RF pair's base tracks to the
west and east edges on Metal3, and lo_p and lo_n out of the push-push
pair's base tracks on Metal4, p to the west and n to the east, because the
halves of each pair lie on either side of the centre line. vb_rf's 1.5 pF is
two 0.75 pF MIMs in strips beside the core at the RF pair's height, pinned
on TopMetal1 at both edges, so that the base current's 2LO returns a few
micrometres from the pins. vb_lo is pinned on its MIM at the south edge.
e_rf and c_lo stay the core's own pins on its centre line for the tuning
line (see the 'tool:' item tuning_line_strap in ``signoff/pending``).

Extraction gives capacitance only, so each pin strap's inductance is
estimated at 0.6 pH/um of its drawn length and put in series in
``cells/strathmix.sp`` (``passives/strap.sp``). ``make layout`` prints the
lengths.

==========  ======  ========  ==================
Strap       Metal   Length    Series inductance
==========  ======  ========  ==================
rf_p, rf_n  Metal3  38.7 um   23.2 pH each
lo_p, lo_n  Metal4  25.9 um   15.5 pH each
if_p, if_n  Metal3  27.8 um   none, at 1 GHz
==========  ======  ========  ==================

The LO straps raised the push-push swing by about 9 %, which took the unit
peak at fast_hot with a +2 dBm LO from 1.43 mA on the core alone to
1.60 mA on the block. The LO pins are damped by two rsil of 2 by 18.7 um in
series across lo_p and lo_n (139 ohm at tt, 142 to 185 ohm at 85 C and 96
to 124 ohm at -40 C over the kit's resistor corners), drawn upright under
the LO straps and joined by a TopMetal1 bar, with the centre node left free
so that no LO current returns on the bias line. The damper lowers the LO
network's Q, and the LO balun's halves are 130 pH (lp 240 pH, kh 0.6, kn
0.719, cn 42.8 fF for 0.5 dB and 5 degrees of imbalance). The design
failures give the trials that set both, on the extracted block. In the
crossings run the unit peak at fast_hot with a +2 dBm LO moved from 1.36 mA
to 1.40 mA with every passive 10 % high and to 1.31 mA with them 10 % low.

The leaves are drawn with the matching that the architecture asks for. The
bias bank has its PMOS mirror (reference, i_lo and i_ef units, one 5 um
finger each) interdigitated in one row between dummies, the NMOS reference
pair likewise, and the vb_rf divider's five rppd legs in one row with the
top leg in the middle. The IF clamp's pass devices are arrays of 10 um
fingers, the kit's largest, drawn so that if_p and if_n see the same
capacitance. The level shifter is a compact symmetric latch. Each leaf has a
configuration of its own with DRC, LVS and one row.
From the sign-off run of d0e0cb7 (area_um2 and wiring_fF of each
configuration's extraction, 5th meaning slow_hot_low_r):

=================  ====================  ===========  ==================  ==============================
Block              Size                  Area         Wiring capacitance  Own row, worst
=================  ====================  ===========  ==================  ==============================
strathmix_analog   117.62 by 274.39 um   32,274 um2   1,248 fF            60 GHz gain 6.95 dB (5th)
core               97.62 by 196.88 um    19,219 um2   641 fF              60 GHz gain 7.52 dB (5th)
bias               40.38 by 36.19 um     1,461 um2    135 fF              vb_rf 1.854 V and 2.095 V
level_shifter      13.18 by 32.72 um     431 um2      45 fF               1.93 ns (slow_hot)
if_clamp           50.32 by 26.12 um     1,314 um2    195 fF              48.8 ohm (slow_cold)
=================  ====================  ===========  ==================  ==============================

The bias bank's extracted netlist holds 46 devices where it held 63 before
its mirror units became one finger each, and the block's 155 MOS where it
held 186, against 86 HBTs. The vb_rf divider's switch is ten fingers, about
60 ohm, with the top leg trimmed from 13.4 to 12.8 um to hold the ratio.

The whole block's wiring took 1.3 dB of gain at tt against the core alone
in the run of 95fffc0, mostly from the clamp's 97 fF on each IF node and
the RF and LO straps (see the design failures). In the sign-off run of
d0e0cb7 the block gives 10.00 dB at tt against 10.54 dB for the core alone,
since the RF balun is now matched with the straps in place.

Drawn core
~~~~~~~~~~

``layout/core.py`` places
the kit's fixed npn13G2 cell and draws rsil, rhigh, rppd and cap_cmim with
the kit's SG13_dev PCells, joined by straight straps and via stacks. The
picture is made by ``make picture``.

.. image:: core_layout.png
   :width: 60%

The core is 97.6 by 196.9 um. From the bottom up it holds the 0.5 pF MIM on
vb_lo, the VBE-mirror reference unit with its rhigh and the 600 ohm rppd, the
push-push pair, the c_lo and e_rf pins side by side on the centre line, the
RF pair with two IF loads on each side (A B on the left, B A on the right),
the emitter followers, and the follower tails with their 22 rsil resistors
standing above them. The tail reference unit sits at the centre of the upper
tail row. Each group has its own ptap ring, and the rings are joined in
metal to the one gnd.

Both mixing pairs are two rows in the order A A B B ... over B B A A ..., so
that the mirror about the centre line turns every A unit into a B unit. Each
row ends in a dummy with all four terminals on gnd, and the row straps stop
at the outermost active unit. One row of each pair is drawn upside down. In
the RF pair this puts both rows' collectors in one channel between the rows,
and in the push-push pair it puts both rows' bases there, with each row's
emitter resistors on its outer side.

A base net that reaches units on both halves has to cross the centre line
somewhere, and its mirror image would cross at the same place, so the two
base nets of a pair cannot be exact mirror images everywhere. We draw each
half as the exact mirror image of the other with p and n exchanged: rf_p
runs on the lower of the RF pair's two base tracks left of the centre line
and on the upper one right of it, rf_n the other way round, and the two nets
change tracks in a twist about 3 um long on the centre line. lo_p and lo_n
do the same on their Metal4 tracks between the push-push rows. The twists
are the only places where the halves differ. A first version kept the
halves identical all the way and crossed the centre line in a band far from
e_rf and c_lo. It put 27 fF on rf_p and 41 fF on lo_p (see the design
failures).

The emitter nets of the push-push units and the tails, and the nodes of the
tail reference chain, are labelled with their schematic names. The
extracted netlist then keeps the names of XQ3_*, XQ4_*, XQ7_*, XQ8_* and both
reference units, so that @q.xdut.xcore.xq3_1.qnpn13g2[ic] can be probed. The
RF pair's and the followers' units are parallel on the same nets, and the
extracted netlist keeps them without their schematic names, so the benches
read them through other branches.

Figures of the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off run found no DRC error in the kit's KLayout deck and matched
LVS (``signoff/core.toml``). The coupling figures are from its coupling
bench (``layout/coupling.py`` on the extracted netlist), whose project row
holds the largest p-n difference to 0.5 fF (L1).

==========================================  ==================
Figure                                      Value
==========================================  ==================
Area (core.area_um2)                        19,219 um2
Wiring capacitance (core.wiring_fF)         641 fF
e_rf to rf_p, rf_n                          3.102, 3.153 fF
c_lo to lo_p, lo_n                          1.069, 1.081 fF
e_rf to lo_p, lo_n and c_lo to rf_p, rf_n   0 fF
Largest p-n difference                      0.051 fF
==========================================  ==================

The 0.051 fF comes from the RF pair's twist, 1.2 um from the upper row's
emitter strap. It is a tenth of the 0.5 fF allowed.

The drawn wiring is heavier than the estimates that the schematic carried
before the layout. Each figure below is the sum of every extracted capacitor
on the net, from ``signoff extract signoff/core.toml core``, and includes the
bars inside each unit.

==========  ================  ===============
Net         Former estimate   Extracted
==========  ================  ===============
rf_p, rf_n  4 fF              12.2, 12.3 fF
lo_p, lo_n  4 fF              14.4, 14.5 fF
e_rf        6 fF              22.2 fF
c_lo        6 fF              21.0 fF
col_p       8 fF              32.1 fF
col_n       8 fF              32.2 fF
if_p        15 fF             27.5 fF
if_n        15 fF             26.4 fF
==========  ================  ===============

Of these, 1.5 fF lies between rf_p and rf_n, 3.6 fF between lo_p and lo_n
and 4.6 fF between col_p and col_n, with their tracks at least 1.6 um apart.

The wiring changed the circuit in two places. The extra capacitance on
lo_p and lo_n, with the LO balun's secondary, raised the LO swing at the
bases, so a push-push unit reached 1.54 mA with a +2 dBm LO at fast_hot on
the first extracted core, against 1.39 mA on the schematic (lodrive bench,
design-time runs). The LO balun halves went from 95 to 88 pH for it. The
collector wiring, about 32 fF a side, took over the job of the 30 fF
collector bypass, and with both the 4 GHz droop reached 2.73 dB at slow_hot
in a first sign-off run on the extracted core, so the bypass was removed
(see the design failures).

Conversion gain at tt, extracted against schematic (conv bench):

==========  ===================================  ====================
Frequency   Schematic, no wiring and no bypass   Extracted core
==========  ===================================  ====================
57 GHz      7.56 dB                              9.44 dB
60 GHz      8.13 dB                              9.67 dB
64 GHz      8.65 dB                              9.80 dB
==========  ===================================  ====================

The schematic column is a design-time run (``signoff sim
signoff/strathmix.toml conv --schematic --corner tt``), the extracted one
the sign-off run. The extracted core gains 1.2 to 1.9 dB, which we read as
the two effects above: more LO swing on the drawn base nets, and the drawn
collector capacitance shunting the RF and 2LO off the collectors, as the
bypass did. The schematic no longer carries wire estimates, so it is the
pessimistic view of the core.

A planted layout fault, ``tests/faults/rf_riser_track.patch``, makes the RF
pair's lower-row base risers ignore the twist, so two pairs right of the
centre line land on the other base net. The faults check of the sign-off
run found it caught by LVS.

Range crossings
---------------

The sign-off corners pair slow MOS and HBTs with low supply and fast ones
with high supply, and slow HBTs with either end of the resistors. The
specification's ranges and the kit's own corners allow the other pairings,
so ``make crossings`` runs each block's shortest bench once where they
cross, on the whole extracted strathmix_analog, outside CI
(``signoff/crossings/strathmix.toml`` holds the kit's corners as corners of
their own). It was run on a29c024, which holds the circuit and the benches
of the sign-off run of d0e0cb7. The target reported one case as failed,
fast, hot and low with the leak bench, because its folder held files of an
interrupted earlier run. That case was run again with the same flags into
an empty folder. Every case met its rows.

Supply and temperature
~~~~~~~~~~~~~~~~~~~~~~

==================  =======  ========  ======  ======
Crossing            Process  avdd      dvdd    Temp
==================  =======  ========  ======  ======
slow and cold       ss       2.375 V   1.08 V  -40 C
fast, hot, low      ff       2.375 V   1.08 V  85 C
fast, cold, high    ff       2.625 V   1.32 V  -40 C
==================  =======  ========  ======  ======

Slow and cold is the slow_cold corner itself. The other two are fast_hot
with vdd and temp moved, and the target sets dvdd to 1.08 V at fast, hot
and low. Every case gives vdd and temp, because the vce row (2.625 V at -40
and 85 C) and the pd row (85 C) would otherwise move them. lodrive runs
with a 0 dBm LO, and at fast, cold and high once more at +2 dBm. The pd
limit binds at 85 C, so the two cold cases are shown for scale.

===========================  ====================  ================  ================  ================
Bench, figure                Limit                 slow and cold     fast, hot, low    fast, cold, high
===========================  ====================  ================  ================  ================
lodrive, 60 GHz gain         at least 4 dB         7.83 dB           11.34 dB          9.39 dB
lodrive, unit peak           at most 1.5 mA        0.62 mA           0.99 mA           0.82 mA
lodrive +2 dBm, unit peak    at most 1.5 mA                                            1.08 mA
vce, largest VCE, LO off     at most 1.6 V         1.26 V            1.18 V            1.41 V
wake, en to ready            at most 100 ns        90.17 ns          90.13 ns          90.11 ns
wake, branch error           at most 2 %           0.004 %           0.005 %           0.008 %
wake, clamp share            at least 0.1          0.24 to 0.26      0.40              0.43 to 0.48
pd, power-down current       at most 5 uA at 85 C  1.08 uA           1.39 uA           1.41 uA
conv, gain 57 / 60 / 64 GHz  3 / 4 / 3 dB                            10.98 / 11.34 /   8.95 / 9.39 /
                                                                     11.58 dB          9.67 dB
ifbw, 4 GHz droop            within 3 dB                             0.67 dB           0.31 dB
leak, worst of 10 samples    at most -40 dBm                         -43.5 dBm         -46.8 dBm
leak, median                                                         -47.1 dBm         -50.1 dBm
===========================  ====================  ================  ================  ================

The leak_28 and leak_31p5 cases at slow_cold gave -47.9 and -46.7 dBm, as in
the sign-off run.

Passives against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lumped passives take two global parameters, ``inductance_scale`` and
``capacitance_scale`` (1 by default), set at the top of the analog top and
passed to every balun, the shunt inductor and the tuning line. Each
inductance and capacitance is multiplied by its factor, and the series
resistors follow the inductance, so Q stays 10. A row or ``--at`` sets them.
signoff writes its value on a .param line both before and after the deck, so
the default line sits between two of signoff's, and ngspice keeps the last.
The balun imbalance itself (0.5 dB and 5 degrees at band centre) is already
in both balun models.

==============================  ===========  =============  =============  =============
Case                            Limit        drawn          10 % high      10 % low
==============================  ===========  =============  =============  =============
slow_hot, ifbw, 4 GHz gain                   7.56 dB        7.55 dB        7.39 dB
slow_hot, ifbw, droop           within 3 dB  1.46 dB        1.58 dB        1.32 dB
slow_cold, ifbw, 4 GHz gain                  7.14 dB        7.27 dB        6.90 dB
slow_cold, ifbw, droop          within 3 dB  0.68 dB        0.79 dB        0.55 dB
slow_hot, -2 dBm LO, gain       at least 4   7.14 dB        7.22 dB        6.77 dB
slow_hot_low_r, -2 dBm, gain    at least 4   5.08 dB        5.01 dB        4.85 dB
fast_hot, +2 dBm, unit peak     at most 1.5  1.36 mA        1.40 mA        1.31 mA
==============================  ===========  =============  =============  =============

The drawn values are the sign-off run's. The matched RF network moves its
gain by under 0.3 dB with the passives, and the damped LO network moves the
unit peak by about 4 %.

The kit's resistors and MIM against the HBTs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each end of the kit's resistors and of its MIM capacitors runs against each
HBT corner at -40 and 85 C: slow HBTs with the slow MOS at 2.375 V, fast
ones with the fast MOS at 2.625 V. The band bench is conv without its
typical-only row, with the LO at 0 dBm, and lodrive gives the gain with a
-2 dBm LO and the unit peak with +2 dBm. The four pairings that are
sign-off corners are in the sign-off run and are not repeated.

=====  ======  ==========  ====  ============================  ================  ==============
HBTs   Temp    Resistors   MIM   Gain 57 / 60 / 64 GHz         60 GHz, -2 dBm    Peak, +2 dBm
=====  ======  ==========  ====  ============================  ================  ==============
slow   -40 C   low value   low   5.29 / 5.48 / 5.56 dB         **4.22 dB**       0.94 mA
slow   -40 C   low value   high  5.44 / 5.64 / 5.73 dB         4.36 dB           0.94 mA
slow   -40 C   high value  low   7.43 / 7.66 / 7.85 dB         6.31 dB           0.80 mA
slow   85 C    low value   low   6.84 / 6.90 / 6.66 dB         5.07 dB           1.06 mA
slow   85 C    high value  low   8.81 / 8.92 / 8.79 dB         7.08 dB           0.94 mA
fast   -40 C   low value   low   8.95 / 9.39 / 9.67 dB         8.21 dB           1.08 mA
fast   -40 C   low value   high  9.10 / 9.55 / 9.87 dB         8.37 dB           1.08 mA
fast   -40 C   high value  low   10.86 / 11.34 / 11.61 dB      9.96 dB           0.89 mA
fast   -40 C   high value  high  10.98 / 11.47 / 11.77 dB      10.09 dB          0.89 mA
fast   85 C    low value   high  11.19 / 11.56 / 11.81 dB      10.05 dB          **1.37 mA**
fast   85 C    high value  low   12.82 / 13.23 / 13.44 dB      11.60 dB          1.14 mA
fast   85 C    high value  high  12.93 / 13.34 / 13.57 dB      11.71 dB          1.14 mA
=====  ======  ==========  ====  ============================  ================  ==============

Every case meets the specification's gain rows and the project's LO rows.
The low-value resistors at -40 C with slow HBTs are the weakest: the rsil
loads are about 102 ohm there and the rsil damper 96 ohm, so the gain with
a -2 dBm LO keeps 0.22 dB over its 4 dB. The MIM corner moves the gain by
0.2 dB at most. The strongest peak is at fast HBTs and 85 C with low-value
resistors, 1.37 mA, as at fast_hot.

Not run at the crossings: vce, wake and pd with the passives moved, where
the passives carry only DC through their series resistors, and vce, wake
and pd at the kit's crossings. Those benches run at slow_hot_low_r in the
sign-off, the one pairing there of slow HBTs with low-value resistors.

Long mismatch runs
------------------

``make mismatch`` runs two benches at slow_cold with more mismatch samples
than sign-off does, and CI does not run it. It runs the branches bench over
20 samples and the leak bench over 50. ``signoff sim`` prints each figure's
range and sigma over the samples, and judges the 2LO leakage row over the
50.

The branches bench over 20 samples at slow_cold, extracted core, against
the run without mismatch:

=============================  ==============  ===================  ========
Figure                         no mismatch     20 samples           sigma
=============================  ==============  ===================  ========
tail current, if_p side        4.86 mA         4.70 to 5.09 mA      0.11 mA
tail current, if_n side        4.86 mA         4.66 to 5.07 mA      0.12 mA
push-push unit, LO off         46.9 uA         40.3 to 53.9 uA      4.1 uA
VBE-mirror reference unit      48.1 uA         46.6 to 50.2 uA      0.95 uA
tail reference unit            100.1 uA        97.7 to 103.7 uA     1.9 uA
i_lo                           49.5 uA         48.1 to 51.8 uA      0.99 uA
i_ef                           114.2 uA        111.5 to 118.5 uA    2.3 uA
vb_rf                          1.889 V         1.887 to 1.890 V     0.8 mV
=============================  ==============  ===================  ========

The push-push unit is the widest, because one unit's VBE is set against the
single reference unit. Its emitter resistor narrows the spread: before the
resistors the same run on the schematic gave 40.5 to 64.2 uA with a sigma of
7.0 uA.

The leak bench over 50 samples at slow_cold, extracted core, LO at
29.5 GHz: the worst sample gave -45.4 dBm (sample 6) and the next -46.2 dBm,
the median -53.5 dBm, with a sigma of 3.6 dB. 9 of the 50 samples are above
the plan's -50 dBm target, and every one is at least 4.6 dB inside the
-40 dBm limit. The first 10 samples are the sign-off run's own.

What was not run
----------------

Noise was not simulated as such. ngspice has no periodic noise analysis, so
the noise figure is an estimate from .noise (see "Datasheet curves and
noise estimate"). The crossings not run are listed under "Range
crossings", and the datasheet sweeps not run at the end of "Datasheet
curves and noise estimate". The model's 57 and 64 GHz gain entries are not
compared with the transistors by any row (see "Real-number model"). The
figures of the stages bench, the balun bench and the branches bench come
from single runs outside CI, named where they are given.

Not rerun on the circuit re-centred for slow_hot_low_r: the follower tail
currents (branches bench), the long mismatch runs, the bias switch edges,
the IF clamp's figures, the model bench's settling check and the noise
breakdown by device. Their figures belong to the circuit before it, in
the runs that those sections name ("the sign-off run" there is the run of
b00c3ff or of 95fffc0, as the section says). The re-centring changed the RF
and LO baluns and the LO damper, none of which the bias, the switches or
the clamp see with the LO and RF off.

Sequencer verification
----------------------

The sequencer (``rtl/wake_seq.sv``) is checked three ways: by a
self-checking testbench around the model, by a reset test in Icarus and by
the stock OpenROAD flow. Each one is a command bench of
``signoff/strathmix.toml`` with its row at tt alone, since no process corner
applies to RTL and the flow reads its own Liberty corners. Every figure in
this section is from a design-time run (``signoff sim
signoff/strathmix.toml BENCH --corner tt``) on the RTL as committed, and
the sign-off run gave the same figures (seq failures 0, reset unknown
outputs 0, flow violations 0, setup slack 6.97 ns, hold slack 0.109 ns,
leakage 38.1 and 26.3 nW).

Wake-up timing
~~~~~~~~~~~~~~

The testbench counts rising clk edges from the moment that en and rst_n are
both high, and expects each output to move on a given edge:

==================  ==========  ===================================
Output              clk edge    en to output, worst phase, 100 MHz
==================  ==========  ===================================
bias_en rises       2nd         20 ns
clamp released      8th         80 ns
ready rises         9th         90 ns
==================  ==========  ===================================

en or rst_n going low must power the sequencer down (bias_en and ready low,
clamp asserted) with no clock edge. The first edge comes at most one period
after en, so en to ready lies between 80 and 90 ns plus the clock-to-output
delay. The RTL has no delays, so the testbench allows 0.5 ns of
clock-to-output and samples every output 0.5 ns after each edge. An en edge
at the very instant of a clk edge would be metastable on silicon, and there
either edge may count as the first.

Self-checking testbench
~~~~~~~~~~~~~~~~~~~~~~~

``tests/logic/seq_tb.sv`` instantiates the model (``model/strathmix_model.sv``)
with a -30 dBm RF tone at 60 GHz and a 0 dBm LO at 29.5 GHz, and reads
bias_en and clamp through the sequencer instance inside it. Its reference
model is the edge count above, written without reference to the RTL's
flops. ``make seq`` builds it with Verilator (``--binary --timing``) into
``build/seq/Vseq_tb``, which the seq bench runs.

On every clk edge the three outputs are compared with the reference, and
1 ps after every falling edge of en or rst_n they must show power-down. On
every wake, the clamp must be released exactly one period before ready, en
to ready must be at most 9 periods plus 0.5 ns and at least 8 periods, and
bias_en must rise one period after the first edge. Over each clk cycle in
which the outputs stayed clamped and enabled, the model's differential IF
must stay under 1 uV, and over each cycle in which they stayed released it
must swing by more than 1 mV.

.. list-table::
   :header-rows: 1
   :widths: 80 20

   * - Case
     - Runs
   * - en rising at 0, 1 ps, 0.25 to 9.75 ns in 0.25 ns steps and 9.999 ns
       after a clk edge
     - 42
   * - en falling 2.5 or 7.5 ns after each of edges 1 to 10, then a new
       wake
     - 20
   * - en low for 2 ns from 1 ns (inside clk's high phase) or 4 ns (across
       its falling edge) after each of edges 1 to 10, restarting the count
     - 20
   * - en falling after each of edges 3 to 11 with clk stopped high or low
       in the same cycle, before or after it stops, then 5 cycles without
       clock and a new wake
     - 36
   * - clk running for 50 cycles with en low, then with en high and rst_n
       low
     - 1
   * - rst_n low for 1 ns, 6.5 ns or 3 cycles after each of edges 0 to 10,
       and a rst_n pulse in power-down
     - 34
   * - en high for 1 to 9.9 ns from four phases of clk, none of which may
       wake, each followed by a full wake
     - 20

Each failed check adds one to ``failures`` and prints a line with the case,
what failed and the time. The binary stops with an error if fewer than 4000
checks ran. From the design-time run: failures = 0 over 7,330 checks and
198 rises of ready, in 1.5 s of CPU time (2.6 s with signoff).

The planted fault ``tests/faults/ready_with_release.patch`` decodes ready
from the release count, the slip of DR7. Applied to a scratch copy and
rebuilt with ``make seq``, the same bench gave failures = 625, and each of
its 209 rises of ready failed the check that the clamp leads ready by one
cycle.

Reset test
~~~~~~~~~~

``tests/logic/reset_tb.sv`` runs ``rtl/wake_seq.sv`` alone in Icarus
(``iverilog -g2012``), where every flop and input starts at x. It applies
rst_n low, en low or both:

* at time zero, with en and clk still unknown,
* with every state flop forced to x, and clk low, high or unknown,
* after 0 to 12 clk edges of a wake, with clk high or low.

Each of these resets is an assignment that makes a falling edge of
en & rst_n. A reset held only by declaration initialisers makes no edge and
is not a case of this test (see the datasheet, section "Real-number model").

After each reset, every output is checked 1 ps later, on the two clk edges
while it is held, and on 12 edges of the wake that follows its release.
Each unknown output bit counts in ``unknown_outputs``, and each output
that is known but not in power-down while the reset is held counts in
``wrong_outputs`` (printed, judged by no row). From the design-time run:
unknown_outputs = 0 and wrong_outputs = 0 over 1,320 checks, in under
0.1 s (1.0 s with signoff).

Place and route
~~~~~~~~~~~~~~~

``flow/run.sh`` runs the stock OpenROAD flow of ``$FLOW_HOME`` on wake_seq
for ihp-sg13g2 (sg13g2_stdcell) through routing and final reports, with
every file under the bench's run folder. Synthesis reads the RTL with
SYNTHESIS defined, so the clock gate is the kit's sg13g2_lgcp_1. The
constraints (``flow/wake_seq.sdc``) are:

* clk at 100 MHz with 0.1 ns of uncertainty.
* False paths from en and rst_n. en reaches the flops only through the
  synchroniser and the clock gate, and en low and rst_n are asynchronous
  clears. On release every flop's D equals its cleared value for a cycle,
  except the synchroniser's first stage, which the second one resolves.
* bias_en, clamp and ready with 2 ns of output delay and 10 fF of load.
* A derate of 0.95 early and 1.05 late.

The flow repairs the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners
together, with 0.1 ns of setup and hold margin. ``flow/corner.tcl`` then
reads the routed design with one corner's Liberty at a time, its extracted
SPEF and the same derate. ``flow/figures.py`` reads the detailed router's
last violation count, the antenna check, the slew, capacitance and fanout
violation counts, the worst slacks and the leakage from the flow's own
power report. Its tests are in ``tests/test_flow_figures.py``.

Following the kit's known traps, the routing tracks are set on the cells'
grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) with a layer
adjustment of 0.3, clock tree clusters hold at most 8 sinks because the
Liberty fanout limit of 8 binds the tree too, and filling uses filler cells
only, since decap cells placed after detailed routing are not clean. The
core is 65 by 65 um inside a 100 by 100 um die, which is set by the power
ring and a pair of TopMetal stripes, not by the cells.

From the design-time run of the flow bench:

===============================================  ==========  ==========
Figure                                           slow        fast
===============================================  ==========  ==========
Worst setup slack                                6.968 ns    7.508 ns
Worst hold slack                                 0.403 ns    0.109 ns
Leakage, flow's power report                     38.1 nW     26.3 nW
===============================================  ==========  ==========

There are no routing DRC, antenna, slew, capacitance or fanout violations
(violations = 0). The routed block has 34 cells and 620.5 um2 of cell area,
without filler: 7 flops, the clock gate, 13 gates from synthesis, 4 hold
delay cells (sg13g2_dlygate4sd3_1), 3 clock tree buffers with one load
inverter, and 5 port buffers. The worst setup path is bias_en to its port,
where the 2 ns of output delay leaves 7.9 ns for a 0.93 ns path at the slow
corner. The worst hold path is
the count's lowest bit back to itself at the fast corner. The run took 67 s
of wall time and 75 s of CPU time with two threads.

OpenROAD's fanout violation count (``sta::max_fanout_violation_count``)
crashed in a fresh session on the routed block. It runs cleanly once a
check report has been made, so ``flow/corner.tcl`` runs
``report_check_types`` first.

Cost of proof
-------------

The RF decks use KLU, end each transient at the end of its read window,
and settle for a parameter settle_ns before it: 2 ns for conv, lodrive,
gain60, ifbw and power, and 0.5 ns for leak, which reads 15 LO periods (30
periods of 2LO, about 0.5 ns). The core's own row runs one 60 GHz
transient (core_gain60 deck) rather than the three of conv. On the
re-centred circuit each shortened bench was run once more at its worst
corner of the sign-off run of d0e0cb7 with a longer settling (``--at
settle_ns``), on the same tree, and each figure moved by less than the
0.2 dB (2 % for a current) allowed:

==========================  ==============  ==============  ==============  ===============
Bench and figure            Corner          Short           Long            Change
==========================  ==============  ==============  ==============  ===============
leak, p2lo_dbm, 10 samples  fast_hot        0.5 ns settle   3 ns settle     0.098 dB at most
leak, icm_2lo_a             fast_hot        0.5 ns          3 ns            0.57 % at most
leak_31p5, p2lo_dbm, 10     slow_cold       0.5 ns          3 ns            0.058 dB at most
leak_31p5, icm_2lo_a        slow_cold       0.5 ns          3 ns            0.50 % at most
conv, gain_57_db            slow_hot_low_r  6.9237 dB       6.8999 dB       0.024 dB
conv, gain_60_db            slow_hot_low_r  6.9530 dB       6.9301 dB       0.023 dB
conv, gain_64_db            slow_hot_low_r  6.5871 dB       6.5595 dB       0.028 dB
conv, ifout_2lo_cm_v        slow_hot_low_r  22.858 mV       22.630 mV       1.0 %
lodrive +2 dBm, unit peak   fast_hot        1.3602 mA       1.3599 mA       0.02 %
lodrive +2 dBm, gain        fast_hot        12.057 dB       12.028 dB       0.029 dB
lodrive -2 dBm, gain        slow_hot_low_r  5.0823 dB       5.0540 dB       0.028 dB
ifbw, droop_db              slow_hot        1.4639 dB       1.4627 dB       0.001 dB
power, pdc_mw               tt              39.557 mW       39.539 mW       0.05 %
==========================  ==============  ==============  ==============  ===============

The long runs of conv, lodrive, ifbw and power settled 6 ns. The records
are ``signoff sim signoff/strathmix.toml BENCH --corner CORNER [--at
settle_ns=N]`` runs. The model bench's own settling check is under
"Real-number model" below and was made on the circuit before the
re-centring. The CPU time of the whole CI is in the README.

Two further levers were tried and kept out. A 0.8 ps step limit in the leak
deck saved 35 % of its CPU time but moved the 2LO by 0.5 dB (2 samples at
fast_hot against 0.5 ps), and the IF clamp could not lose fingers, since
they are at the kit's 10 um limit and its on-resistance is within 1.2 ohm
of its row.

Real-number model
-----------------

The model (``model/strathmix_model.sv``) carries each RF and LO tone as an
amplitude and a frequency, and writes the IF as a waveform at
f_RF - 2 f_LO on if_p and if_n every 10 ps. The wake-up sequencer inside is
the product RTL, so ready follows en, clk and rst_n as the sequencer's RTL
does (for the first reset in a four-state simulation, see the datasheet,
section "Real-number model").
The IF is zero while the clamp is on and in power-down. With P_RF the
available power at rf_in and the IF power taken into the 50 ohm
differential load, the model computes

.. code-block:: text

   P_IF  = P_RF + G(f_RF) + H(f_IF) + C(P_RF)                       (dB)
   G     straight lines through conversion_gain_57_db, _60_db and _64_db,
         each with the LO at (f_RF - 1 GHz) / 2
   H     = 10 log10[(1 + (1 GHz / if_pole_hz)^2) / (1 + (f_IF / if_pole_hz)^2)]
   C     Rapp law on the input amplitude, a_out = a / (1 + (a / a_sat)^2p)^(1/2p),
         with p = rapp_smoothness and a_sat set so that C = -1 dB at input_p1db_dbm
   P_2LO = lo2_leakage_dbm + lo2_leakage_slope_db_per_db * P_LO     (at rf_in)
   I     = supply_current_lo_off_ma
           + (supply_current_enabled_ma - supply_current_lo_off_ma) * a_LO / a_LO(0 dBm)
         and supply_current_power_down_ua in power-down

The enabled current follows the LO amplitude in a straight line because the
push-push pair's degenerated pulse current does. Every supply current
counts avdd, dvdd and the iref pin together. Each parameter can be set at
run time by a plusarg of the same name (``+conversion_gain_60_db=7.65``),
so that one build of a chip testbench serves every corner. ``make model``
builds the model's own testbench, ``build/model/strathmix_model_tb``.

Fitting
~~~~~~~

The model bench (``benches/model.py``, bench ``model``) runs six small
ngspice decks one after another at the corner it is given, fits the
parameters from them, runs the built model with those parameters, and only
then runs the whole chain for the comparison. No parameter comes from the
chain run. Every deck includes signoff's header and cell netlist, so the
core is the extracted one, and takes the analog top from
``cells/strathmix.sp`` and the fixture from ``benches/fixture.inc``. The
transients use 0.5 ps steps, and every tone is read by benches/tone.py's
single-bin DFT over whole common periods.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit and stimulus
     - Gives
   * - network, source
     - .ac of the RF balun and shunt inductor, rf_in in 50 ohm: impedance
       at the bases (differential at 60 GHz, common mode at 59 GHz) and the
       open-circuit voltage, then a check of the core stage's source
     - the source for the core run
   * - core
     - the analog top without its RF balun, driven from a source that
       stands for the balun, LO on. -30 dBm at 60 GHz with -40 dBm at 59.5
       and 63 GHz (window 2 to 4 ns), then 60 GHz alone at -20 dBm (4.5 to
       5.5 ns) and -12 dBm (6 to 7 ns), then -30 dBm again with the LO at
       -2 dBm (8 to 9 ns) and +2 dBm (10 to 11 ns)
     - gain from rf_in to the bases at 60 GHz, and from the bases to the IF
       load at 0.5, 1 and 4 GHz IF, the compression at two drive levels,
       and the gain at three LO powers
   * - core 57, core 64
     - the same core stage with each band edge's own source and its LO at
       28 or 31.5 GHz, window 2 to 3 ns or 2 to 4 ns
     - the gain at 57 and 64 GHz
   * - leak
     - the whole macro with the LO only, 0 dBm (window 1 to 2 ns), then
       +2 dBm (3 to 4 ns), RF port in 50 ohm as the leak bench
     - 2LO power into the RF termination at both levels, supply current
       with the LO on
   * - power down
     - the whole macro with LO and RF off, bias_en falling and clamp rising
       at 20 ns through the kit's buffers, 500 ns
     - supply current enabled (10 to 19 ns) and in power-down (400 to
       500 ns)
   * - chain
     - the whole macro with the acceptance stimulus of the conv bench,
       window 2 to 4 ns, then the LO at -2 dBm (5 to 7 ns)
     - transistor_gain_60_db and transistor_gain_lo_weak_db, for the
       comparison only

Each run settles 2 ns from the LO's start before its first window, and
1 ns after each step of the LO. The LO is one sine whose amplitude steps at
zero crossings, so its phase holds through the steps. ``--at settle_ns=6``
runs the same bench with 6 ns and 3 ns, to check the settling.

That check ran at slow_cold, slow_hot and fast_hot (``signoff sim
signoff/strathmix.toml model --corner CORNER --at settle_ns=6``, commit
0fbfbc8, extracted block, lumped passives). Against the same runs at
2 ns, every gain and gain change moved by 0.06 dB or less, the supply
currents by 0.7 % or less and the two gain error rows by 0.012 dB or
less. The 2LO leakage moved 0.13 dB at slow_hot, where the leak run
settles 1 ns as the leak bench does. ip1db_dbm moved 0.19 dB at slow_hot
and if_pole_ghz 3 % at slow_cold and slow_hot. Both come from the
small-signal window and the drive steps, whose timing the LO steps left as
it was, and the bench before them gave the same figures at 2 ns.

Stepping the LO cut the bench's CPU time at slow_cold from 665 s to 539 s
and at tt from 526 s to 420 s (``/usr/bin/time`` around ``signoff sim``,
each pair side by side on the shared machine). At 2 ns the core run takes
11 ns, the chain run 7 ns and the leak run 4 ns, against 15, 8 and 7 ns in
separate runs before.

The source of the core run keeps the real shunt inductor and stands in for
the balun with a resistor across the bases and two inductors coupled in
antiphase from the source voltages to the bases. Together they give the
input network's differential impedance at 60 GHz (35.4 + j103.4 ohm) and
its common-mode reactance at 59 GHz, and the bench checks the first by an
.ac run before it uses the source. The common mode matters because the RF
pair's bases carry a large 2LO current in common mode. A source right only
in differential mode put the core 3.6 dB high (see the design failures).
The source voltage is scaled to the network's open-circuit voltage, so the
core run's drive levels are those of rf_in.

The parameters follow from the runs as below. Powers at the bases are
read as the power that the differential voltage would put into 50 ohm, so
the front end and core gains add.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Fitted as
   * - conversion_gain_60_db
     - front end gain at 60 GHz plus core gain at 1 GHz IF, with the model's
       own compression at -30 dBm added back
   * - conversion_gain_57_db, _64_db
     - front end gain at 57 and 64 GHz plus the same core gain, the core
       taken as flat over the band
   * - if_pole_hz
     - the one pole that gives the core's droop between 0.5 and 4 GHz IF,
       each gain taken against its own base level
   * - input_p1db_dbm, rapp_smoothness
     - the Rapp law through the core's compression at -20 and -12 dBm,
       relative to its gain at -30 dBm, referred to rf_in through the front
       end gain
   * - lo_gain_slope_db_per_db, lo_gain_curvature_db_per_db2
     - the parabola through the gain at -2, 0 and +2 dBm of LO, each less
       the gain at 0 dBm
   * - lo2_leakage_dbm, lo2_leakage_slope_db_per_db
     - 2LO power at 0 dBm LO, and its change to +2 dBm over 2 dB
   * - supply_current_enabled_ma
     - average over the leak run's first window
   * - supply_current_lo_off_ma, supply_current_power_down_ua
     - averages over the power-down run's two windows

The bench then runs the model with the acceptance stimulus and over RF
power from -40 to +10 dBm in 0.5 dB steps. Each level is held for 3 ns and
benches/model.py reads the IF tone over the middle 2 ns of the record.
gain_error_db is the model's gain at -30 dBm less transistor_gain_60_db,
and ip1db_dbm is the input power where the model's gain has fallen 1 dB
below its gain at -40 dBm. The bench fails if any ngspice run fails or
reports an error, falls back to a transient operating point, or leaves a
record missing, and if the model fails to build or to run.

Model figures at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the model bench in the sign-off run of d0e0cb7, whole strathmix_analog
extracted, no mismatch (5th is slow_hot_low_r).

=====================================  ========  =========  ========  ========  ========
Figure                                 tt        slow_cold  slow_hot  fast_hot  5th
=====================================  ========  =========  ========  ========  ========
conversion_gain_57_db                  9.70      7.55       8.87      11.03     6.88
conversion_gain_60_db                  9.96      7.76       8.93      11.38     6.89
conversion_gain_64_db                  10.03     7.93       8.78      11.62     6.56
lo_gain_slope_db_per_db                0.606     0.577      0.769     0.537     0.774
lo_gain_curvature_db_per_db2           -0.078    -0.056     -0.095    -0.118    -0.098
if_pole_ghz                            13.1      14.7       7.71      14.1      10.9
input_p1db_dbm                         -17.1     -16.8      -16.3     -17.1     -15.7
rapp_smoothness                        1.17      1.35       1.10      1.09      1.06
lo2_leakage_dbm                        -51.9     -53.5      -51.0     -50.8     -50.1
lo2_leakage_slope_db_per_db            1.44      1.28       1.42      1.67      1.47
supply_current_enabled_ma              15.82     14.67      13.39     17.39     13.59
supply_current_lo_off_ma               11.88     11.63      9.86      12.54     9.64
supply_current_power_down_ua           0.057     0.042      0.067     0.100     0.067
transistor_gain_60_db                  10.00     7.83       8.99      11.43     6.95
model gain, 60 GHz, -30 dBm            9.92      7.74       8.89      11.33     6.86
gain_error_db (within 1 dB)            -0.07     -0.09      -0.10     -0.09     -0.10
transistor gain, LO at -2 dBm          8.50      6.47       7.09      9.91      5.02
model gain, LO at -2 dBm               8.40      6.36       6.98      9.79      4.91
gain_error_lo_weak_db (within 1 dB)    -0.11     -0.11      -0.11     -0.12     -0.11
ip1db_dbm (stretch, at least -20)      -17.1     -16.8      -16.3     -17.1     -15.7
=====================================  ========  =========  ========  ========  ========

The transistor gains agree with the conv bench's at 60 GHz in the same run
to 0.003 dB. The model reads 0.07 to 0.10 dB low, which the core stage's
fit leaves against the whole chain, and the weak-LO error is about the
same, so the gain law in LO power adds little of its own. The power-down
current is read at the corner's own temperature and without the sequencer,
whose gates the pd row counts as well. The leakage is that of the circuit
without mismatch, which leaves the baluns' imbalance alone. It lies 5.6 to
7.3 dB under the worst of the leak row's 10 samples at each corner.
``make model-band`` gives the model's error at 57 and 64 GHz (below).

``make model-band`` (the model_band bench at each corner, one corner at a
time, on tree 21880b4, which holds the circuit of the sign-off run) gave
the model's error against the whole chain at the band edges, each with the
LO at its own frequency:

==============  ==============  ==============  ==============  ==============
Corner          57 GHz          60 GHz          64 GHz          60 GHz, -2 dBm
==============  ==============  ==============  ==============  ==============
tt              -0.053 dB       -0.074 dB       -0.133 dB       -0.105 dB
slow_cold       -0.039 dB       -0.089 dB       -0.169 dB       -0.105 dB
slow_hot        -0.068 dB       -0.101 dB       -0.081 dB       -0.115 dB
fast_hot        -0.078 dB       -0.093 dB       -0.093 dB       -0.124 dB
slow_hot_low_r  -0.080 dB       -0.095 dB       -0.060 dB       -0.109 dB
==============  ==============  ==============  ==============  ==============

Fitting the band edges with the LO at 28 and 31.5 GHz took the errors at
57 and 64 GHz from +0.6 and -0.7 dB at tt (R20) to under 0.17 dB at every
corner. Each corner took 284 to 318 s of CPU.

A planted circuit fault, ``tests/faults/iref_switch_on.patch``, ties the
iref switch's gate to avdd, as for a bring-up with the switch held closed.
Enabled operation does not change, but in power-down the reference current
keeps flowing. On a scratch copy with the patch applied, ``signoff sim``
of the pd bench missed pd_current with 101.4 uA at tt and 102.0 uA at
fast_hot against the 5 uA limit, and the model bench at tt fitted
supply_current_power_down_ua at 100.2 uA against 0.077 uA without the
fault. Every other parameter and the
gain error stayed within 0.001 dB or 0.1 % of the clean run.

What the model leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~

The model has no gain against LO power or LO frequency apart from the IF
that they set, and no image response, so a second tone or an LO off the
(f_RF - 1 GHz) / 2 line is only as right as the gain table and the IF pole
make it. It carries one tone at each port, so it has no intermodulation,
harmonics or noise, and the compression is that of the core alone, fitted
at 60 GHz and used over the band. The RF port's match, the IF offset and
the clamp's release step, the wake-up transient of the bias and the
current during the clamped phase are not modelled, and supply, temperature
and mismatch enter only through the corner at which the parameters were
fitted.

Datasheet curves and noise estimate
-----------------------------------

``make curves`` runs the gain bench (``benches/gain.sp``) over the band, the
LO power, the IF and the RF power, and the wake bench at slow_cold, all on
the whole extracted strathmix_analog. The gain bench is one 8 ns transient
of the whole macro with the RF at twice lo_freq plus if_freq, read over 6 to
8 ns. It prints the conversion gain, the RF input return loss from the
incident and reflected waves at rf_in, the RF pair's average current and
the largest HBT unit peak. The datasheet shows the curves, and
``doc/curves/`` keeps their figures, each file naming its command and tree.
The sweeps ran on tree 21880b4, which holds the circuit of the sign-off run
of d0e0cb7, beside ``make crossings`` and ``make model-band``. The model's
sweep was run again on 45c87d6, once its power-down deck had left the KLU
decks' shunt.

===========================  =====================================  ====  =====
Sweep                        Points                                 Runs  CPU
===========================  =====================================  ====  =====
gain, tt                     RF 57 to 64 GHz in 1 GHz steps         8     544 s
gain, slow_cold              same                                   8     551 s
gain, slow_hot               same                                   8     542 s
gain, fast_hot               same                                   8     560 s
gain, slow_hot_low_r         same                                   8     513 s
LO power, tt                 -6 to +4 dBm in 2 dB steps             6     376 s
LO power, slow_cold          same                                   6     391 s
LO power, slow_hot           same                                   6     337 s
LO power, fast_hot           same                                   6     339 s
LO power, slow_hot_low_r     same                                   6     374 s
IF, tt                       0.5, 1, 2, 3, 4, 5 and 6 GHz           7     531 s
RF power, tt                 -35 to -10 dBm                         8     547 s
wake, slow_cold              nominal and the clamp row's 3 samples  4     67 s
===========================  =====================================  ====  =====

The figures:

- Conversion gain over 57 to 64 GHz with a 0 dBm LO: 9.71 to 10.11 dB at
  tt, 7.56 to 8.07 dB at slow_cold, 8.81 to 8.98 dB at slow_hot, 11.03 to
  11.64 dB at fast_hot and 6.56 to 6.94 dB at slow_hot_low_r.
- RF input return loss with the LO on, 10.47 dB at worst (57 GHz,
  fast_hot) and 19.03 dB at best (63 GHz, slow_hot). No row holds it,
  since the specification has none for the match.
- The input 1 dB compression point on transistors at tt, -16.1 dBm,
  interpolated between the points at -17.5 and -15 dBm against the gain at
  -35 dBm (10.01 dB).
- The gain at 60 GHz against LO power, with the window of the rows
  (-2 to +2 dBm), is tabulated in the datasheet's operating conditions. At
  slow_hot_low_r it is 2.53 dB at -4 dBm and 5.05 dB at -2 dBm.
- The gain at a 6 GHz IF at tt, 8.44 dB, 1.59 dB under the gain at
  0.5 GHz, and 0.75 dB of droop at 4 GHz.

``make noise`` runs the noise bench at each corner with the RF pair held at
the average current that the gain sweep printed at 60 GHz, and
``benches/noise_estimate.py`` turns it into the noise figure estimate that
the datasheet gives with its method (14.1 to 16.4 dB SSB, 11.1 to 13.4 dB
DSB, worst at slow_hot_low_r), on tree 45c87d6 with the whole block
extracted. The IF side is 81 to 89 % of the referred noise. The breakdown
below was made on the earlier circuit (core alone extracted, undamped LO)
and was not repeated. In its 1 GHz records, the HBTs' base-side
resistances (rbi, rb, re and rbp) gave 57 to 71 % of the output noise and
collector shot noise 16 to 27 %. In the ngspice source, the VBIC noise
routine puts the rbp source between the emitter's internal and external
nodes, where rbp itself does not sit. That source alone was 8 to 25 % of
the 1 GHz output noise. We kept the figures as ngspice gives them, so the
estimate leans pessimistic, by about 0.6 dB at tt in that circuit if rbp's
share were dropped.

The model's curve on the compression plot comes from a model run at tt
(``doc/curves/model_tt.csv``, model bench, whole block extracted), which
fitted an input P1dB of -17.1 dBm against the transistors' -16.1 dBm, so
the model compresses about 1 dB early. It fits the Rapp law to the core
stage at -20 and -12 dBm, while the transistor points hold the front end as
well.
