Design notes
============

These notes set the measured figures of strathmix beside the budgets of the
plan. The run that made each figure is named with it. "Sign-off run of
95fffc0" means ``make test`` run as ``.ci/run`` on a clean clone of
95fffc0, which runs ``signoff run`` on all six configurations with the
whole strathmix_analog drawn and extracted (capacitance only). Sections
that still name the earlier "sign-off run" mean the run of b00c3ff, where
only the core was drawn and the bias bank, level shifters and clamp were
transistor schematics, and their figures belong to that circuit. The passives are lumped models with a Q of 10.
"Stages run" means ``make stages`` and "crossings run" ``make crossings``,
both on the same circuit and the extracted core. A "design-time run" is a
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
at 50 uA. The LO balun has 150 pH halves, into a 173 ohm damper across
the LO pins inside the drawn block (see "Hard blocks"). The shunt inductor is one coil with
coupled halves instead of two separate inductors, and the tuning line is
10 pH, both to hold 2LO leakage down. The i_ef mirror gives 115 uA, so that
the tail reference unit keeps its 100 uA after the tail bases take theirs.
The design failures say how each of these came about.

Conversion gain by stage, tt, 60 GHz
------------------------------------

The stages run prints each stage's signal as the power it would put into
50 ohm, so a stage's gain is the difference of two lines. The bases and the
collectors are differential, the bases at 60 GHz and the collectors and
outputs at 1 GHz. The reference is the -30 dBm available at rf_in (10 mV
peak across a matched port).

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
     - +4.1 dB with the balun (bases at -25.9 dBm)
   * - Mixing stage, bases to collectors
     - +9.5 dB
     - +8.8 dB (collectors at -17.1 dBm)
   * - Losses at 60 GHz not counted above
     - -3 dB
     - inside the two lines above
   * - Emitter followers into 50 ohm
     - -3.3 dB
     - -3.2 dB (outputs at -20.3 dBm)
   * - Total
     - +9.7 dB
     - +9.7 dB (sign-off run, conv at tt)

The input network and balun together give 2.4 dB less than the plan's balun
and step-up lines. The stages run reads the port at -33.5 dBm of voltage, so
part of the available power is reflected (the datasheet will carry the
return loss). The RF balun alone loses 3.5 dB between 50 ohm ports at
60 GHz (balun bench, stages run), but in the circuit it works into the high
resistance of the resonant bases, where the step-up makes up part of that.
The mixing stage gives 8.8 dB against the plan's 9.5 dB less 3 dB of
unlisted losses, so 2.3 dB more than planned.

Gain over corners
-----------------

From the sign-off run of 95fffc0 (conv bench, LO at 0 dBm, and lodrive
bench, LO at -2 and +2 dBm, all at 60 GHz unless named), whole block
extracted:

==========  =======  =======  =======  ================  ================
Corner      57 GHz   60 GHz   64 GHz   60 GHz, -2 dBm    60 GHz, +2 dBm
==========  =======  =======  =======  ================  ================
tt          8.94 dB  8.57 dB  8.28 dB  7.65 dB           8.84 dB
slow_cold   7.27 dB  7.05 dB  7.10 dB  6.44 dB           7.18 dB
slow_hot    7.56 dB  7.04 dB  6.13 dB  5.34 dB           8.02 dB
fast_hot    9.74 dB  9.42 dB  8.99 dB  8.01 dB           9.96 dB
==========  =======  =======  =======  ================  ================

The drawn core's own row, core_gain_60 in ``signoff/core.toml``, runs with
the other blocks as schematics and without the pin straps, and gave 7.93 dB
worst at slow_hot (9.92 dB at tt). The whole block costs about 1.3 dB of it
at tt (see "Hard blocks").

Each gain row keeps at least 1.3 dB over its limit on the whole extracted
block:

=====================================  ========  ========  ========
Row                                    Limit     Worst     Margin
=====================================  ========  ========  ========
gain_60_typ (tt)                       7 dB      8.57 dB   1.57 dB
gain_60                                4 dB      7.04 dB   3.04 dB
gain_57                                3 dB      7.27 dB   4.27 dB
gain_64                                3 dB      6.13 dB   3.13 dB
core_gain_60 (core alone)              4 dB      7.93 dB   3.93 dB
block_gain_60 (strathmix_analog)       4 dB      7.04 dB   3.04 dB
gain_60_lo_weak (project, -2 dBm LO)   4 dB      5.34 dB   1.34 dB
=====================================  ========  ========  ========

The plan asked 1.5 dB over each limit. The specification's rows keep it,
and the project's weak-LO row falls 0.16 dB short of it on the whole block,
which took 1.3 dB of gain with its wiring and straps.

The weak-LO row is the tightest. Its lever is the LO balun's step-up, which
the unit peak row bounds from the other side.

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
rsil, which rises with temperature, did not widen the window (see the
design failures).

From the sign-off run of 95fffc0 (lodrive bench, whole block extracted),
the largest unit peak with the LO at +2 dBm. The push-push units are probed
by name. The RF pair's units are parallel, and the extraction keeps them
but not their names, so their mean is taken from the tuning line's current
over 16 units.

==========  ======================  ======================
Corner      push-push unit, peak    RF pair, mean unit peak
==========  ======================  ======================
tt          1.22 mA                 1.07 mA
slow_cold   1.14 mA                 1.06 mA
slow_hot    0.96 mA                 0.81 mA
fast_hot    1.22 mA                 1.01 mA
==========  ======================  ======================

The damper flattens the peak over the corners. Before it, on the core
alone, fast_hot reached 1.43 mA and slow_hot 0.90 mA.

The LO balun's 0.5 dB of imbalance shows in the pair. The lo_p units peak
about 12 % higher than the lo_n units, 1.22 mA against 1.08 mA at fast_hot
(about 40 % before the damper). A single RF-pair unit runs above the mean
when the RF swing adds to the 2LO pulse. In design-time runs on the
schematic with a +2 dBm LO, before the damper, where the units keep their
names, the largest RF unit (XQ2_1) peaked 5 % above the mean at fast_hot
and 7 % above it at tt, still under the push-push units. At ff, 2.625 V and -40 C, the case of the review, the crossings run
gives the figures under "Range crossings".

DC power
--------

From the sign-off run of 95fffc0 (power bench, tt, acceptance stimulus,
whole block extracted):

================================  ===========  ===========
Branch                            Budget       Measured
================================  ===========  ===========
avdd, every branch of the macro   14.8 mA      16.50 mA
iref pin, from avdd               0.1 mA       0.10 mA
dvdd                              0            0.5 nA
Total power                       37.3 mW      41.5 mW
================================  ===========  ===========

The macro draws 1.7 mA more than the plan. The push-push pair has 24 units
at 50 uA of idle current, the follower tails run 4.9 mA a side at tt, and
the whole block with the damped LO drive draws 0.7 mA more than the
core-only sign-off run of b00c3ff did (39.7 mW). The total stays 6.5 mW
under the 48 mW limit.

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
supply. From the sign-off run, the largest VCE of any enabled HBT is 1.41 V
(fast_hot process at -40 C, in a follower tail), against the kit's 1.6 V.
vb_rf is 2.09 V at 2.625 V.

IF response
-----------

From the sign-off run (ifbw bench, tones at 59.5 and 63 GHz with the LO at
29.5 GHz):

==========  ================  ================  =======
Corner      Gain, 0.5 GHz IF  Gain, 4 GHz IF    Droop
==========  ================  ================  =======
tt          9.70 dB           8.63 dB           1.08 dB
slow_cold   7.68 dB           6.68 dB           0.99 dB
slow_hot    7.72 dB           5.86 dB           1.86 dB
fast_hot    11.26 dB          10.26 dB          1.00 dB
==========  ================  ================  =======

The limit is 3 dB. The load pole is set by 150 ohm and the drawn collector
capacitance (about 32 fF of wiring a side, plus the devices), and at
slow_hot the input network's own slope between 59.5 and 63 GHz adds the
rest. The 30 fF collector bypass of the first circuit is gone, since on the
extracted core it took the droop to 2.73 dB at slow_hot.

2LO leakage
-----------

From the sign-off run (leak bench, 10 fixed-seed mismatch samples a corner,
LO at 29.5 GHz, and the leak_28 and leak_31p5 benches at slow_cold):

====================  ===========  ===========
Case                  Worst        Median
====================  ===========  ===========
tt                    -44.0 dBm    -50.3 dBm
slow_cold             -45.4 dBm    -51.4 dBm
slow_hot              -44.6 dBm    -50.7 dBm
fast_hot              -42.5 dBm    -49.1 dBm
slow_cold, 28 GHz     -46.9 dBm    -53.5 dBm
slow_cold, 31.5 GHz   -43.5 dBm    -48.9 dBm
====================  ===========  ===========

The limit is -40 dBm. The plan's target was -50 dBm in every sample, and the
worst samples miss it by 5 to 7.5 dB. The common-mode 2LO current in the RF
bases is 1.16 to 1.63 mA peak over the 40 samples at 29.5 GHz (icm_2lo_a).
Mismatch of the RF pair turns it into a differential current, and the input
network, tuned for the band, carries it to rf_in as it carries the RF. The
upper band edge is the worst case at slow_cold (R16). The RF balun's
imbalance is 0.51 dB and 5.0 degrees at 60 GHz, and the LO balun's 0.51 dB
and 5.0 degrees at 29.5 GHz (balun bench, stages run).

Power-down and wake-up
----------------------

From the sign-off run (pd bench, 85 C, iref and dvdd included):

==========  ==============  ==============
Corner      clk stopped     clk running
==========  ==============  ==============
tt          0.21 uA         1.32 uA
slow        0.18 uA         1.13 uA
fast_hot    0.43 uA         1.76 uA
==========  ==============  ==============

The pd row runs at 85 C, so slow_cold and slow_hot give the same run. The
clock-gating cell (sg13g2_lgcp_1) takes most of the clk-running figure,
1.23 uA of dvdd at tt, because its own clock input still switches. The
macro's avdd and iref part is 0.1 to 0.4 uA, under the plan's 1 uA target.
Every bias switch and pull-down carries about 1 nA or less in power-down at
tt.

From the sign-off run (wake bench), en to ready is 90.1 to 90.2 ns at every
corner with en rising 0.3 ns after a clk edge, the worst phase. The clamp
releases 9.94 to 9.95 ns before ready. At ready every branch checked is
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
1.60 mA on the block. The LO pins are now damped by two rhigh of 17 by
0.96 um in series across lo_p and lo_n (173 ohm at tt, 118 ohm at
fast_hot, 185 to 246 ohm at the slow corners), drawn upright under the LO
straps and joined by a TopMetal1 bar, with the centre node left free so
that no LO current returns on the bias line. The damper lowers the LO
network's Q, and the LO balun's halves went to 150 pH (lp 240 pH, kh 0.6,
kn 0.726, cn 35.2 fF for 0.5 dB and 5 degrees of imbalance) to put the
swing's flat top at the drawn passives. Design-time runs on the extracted
block (lodrive bench) gave:

========================================  ===========  ============
Case                                      Undamped     Damped
========================================  ===========  ============
fast_hot, +2 dBm, unit peak               1.596 mA     1.220 mA
fast_hot, +2 dBm, passives 10 % high      1.936 mA     1.245 mA
slow_hot, -2 dBm, gain                    5.12 dB      5.35 dB
slow_hot, -2 dBm, passives 10 % high      5.83 dB      4.94 dB
slow_hot, -2 dBm, passives 10 % low       4.13 dB      5.60 dB
========================================  ===========  ============

The damper costs 0.8 mW (40.79 to 41.58 mW at tt, power bench) and 2 dB on
the worst of 10 leakage samples at fast_hot (-45.7 to -43.7 dBm), both
inside their limits.

The leaves are drawn with the matching that the architecture asks for. The
bias bank has its PMOS mirror (reference, i_lo and i_ef units, one 5 um
finger each) interdigitated in one row between dummies, the NMOS reference
pair likewise, and the vb_rf divider's five rppd legs in one row with the
top leg in the middle. The IF clamp's pass devices are arrays of 10 um
fingers, the kit's largest, drawn so that if_p and if_n see the same
capacitance. The level shifter is a compact symmetric latch. Each leaf has a
configuration of its own with DRC, LVS and one row.
From the sign-off run of 95fffc0 (area_um2 and wiring_fF of each
configuration's extraction):

=================  ====================  ===========  ==================  ==============================
Block              Size                  Area         Wiring capacitance  Own row, worst
=================  ====================  ===========  ==================  ==============================
strathmix_analog   117.62 by 274.39 um   32,274 um2   1,249 fF            60 GHz gain 7.04 dB (slow_hot)
core               97.62 by 196.88 um    19,219 um2   641 fF              60 GHz gain 7.93 dB (slow_hot)
bias               40.38 by 36.19 um     1,461 um2    135 fF              vb_rf 1.855 V and 2.095 V
level_shifter      13.18 by 32.72 um     431 um2      45 fF               1.93 ns (slow_hot)
if_clamp           50.32 by 26.12 um     1,314 um2    195 fF              48.8 ohm (slow_cold)
=================  ====================  ===========  ==================  ==============================

The bias bank's extracted netlist holds 46 devices where it held 63 before
its mirror units became one finger each, and the block's 155 MOS where it
held 186, against 86 HBTs. The vb_rf divider's switch is ten fingers, about
60 ohm, with the top leg trimmed from 13.4 to 12.8 um to hold the ratio.

The whole block's wiring took 1.3 dB of gain at tt against the core alone
(9.67 to 8.37 dB before the damper), mostly from the clamp's 97 fF on each
IF node and the RF and LO straps (see the design failures), and the RF
return loss fell to about 5 to 6 dB over the LO window.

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

The four sign-off corners pair slow process with low supply and fast
process with high supply. The specification's ranges also allow the other
pairings, so ``make crossings`` runs each block's shortest bench once where
the ranges cross, on the extracted core:

==================  =======  ========  ======  ======
Crossing            Process  avdd      dvdd    Temp
==================  =======  ========  ======  ======
slow and cold       ss       2.375 V   1.08 V  -40 C
fast, hot, low      ff       2.375 V   1.08 V  85 C
fast, cold, high    ff       2.625 V   1.32 V  -40 C
==================  =======  ========  ======  ======

Slow and cold is the slow_cold corner itself. The other two are fast_hot
with vdd and temp moved. signoff leaves dvdd at the corner's value when only
vdd is moved, so the target sets dvdd to 1.08 V at fast, hot and low, and
both supplies are at the bottom of their ranges there. Every case gives vdd
and temp, because the vce row (2.625 V at -40 and 85 C) and the pd row
(85 C) would otherwise move them. lodrive runs with a 0 dBm LO, and at fast,
cold and high once more at +2 dBm for the unit peak. The wake bench runs its
3 mismatch samples as well as the nominal run.

``make crossings`` was run again on the whole extracted strathmix_analog
with the LO damper (trees ac97340, 3dd6ccd and 9846421, which hold the same
circuit, with uncommitted documents; the three wake cases were run once
more on 95fffc0, after the wake deck left KLU). Every case met its rows:

===========================  ====================  ================  ==============  ================
Bench, figure                Limit                 slow and cold     fast, hot, low  fast, cold, high
===========================  ====================  ================  ==============  ================
lodrive, 60 GHz gain         at least 4 dB         7.05 dB           9.33 dB         8.13 dB
lodrive, unit peak           at most 1.5 mA        0.88 mA           0.88 mA         1.13 mA
lodrive +2 dBm, unit peak    at most 1.5 mA                                          1.48 mA
vce, largest VCE, LO off     at most 1.6 V         1.26 V            1.18 V          1.41 V
wake, en to ready            at most 100 ns        90.17 ns          90.13 ns        90.11 ns
wake, branch error           at most 2 %           0.004 %           0.005 %         0.008 %
wake, clamp share            at least 0.1          0.24 to 0.27      0.39 to 0.41    0.43 to 0.48
pd, power-down current       at most 5 uA at 85 C  1.08 uA           1.39 uA         1.41 uA
conv, gain 57 / 60 / 64 GHz  3 / 4 / 3 dB                            9.65 / 9.33 /   8.46 / 8.13 /
                                                                     8.89 dB         7.74 dB
ifbw, 4 GHz droop            within 3 dB                             1.25 dB         0.78 dB
leak, worst of 10 samples    at most -40 dBm                         -46.3 dBm       -46.0 dBm
===========================  ====================  ================  ==============  ================

The unit peak at fast, cold and high supply with a +2 dBm LO, 1.48 mA, is
the closest that any case comes to its rule. With the passives 10 % high or
low, the ifbw runs at slow_hot and slow_cold gave a lowest 4 GHz gain of
4.88 dB and a largest droop of 1.99 dB, the weak-LO gain at slow_hot
4.93 dB (high) and 5.59 dB (low), and the unit peak at fast_hot with a
+2 dBm LO 1.24 mA (high) and 1.19 mA (low). The leak_28 and leak_31p5
cases gave -46.9 and -44.1 dBm, as in the sign-off run. In the first pass
one wake mismatch sample at fast, hot and low lost its operating point
under KLU (see the design failures).

The rest of this section, and the sections below up to "Sequencer
verification", are from the crossings run on the core-only circuit before
the damper. Every figure below is from that run. Its three wake cases were
run again with the same flags after the wake bench gained its clamp
figures, and those are the ones shown. Each limit is the specification's, or the
project's for the unit peak, the VCE and the clamp share. The pd limit binds
at 85 C, so it holds only the fast, hot and low case, and the two cold cases
are shown for scale.

===========================  ====================  ================  ==============  ================
Bench, figure                Limit                 slow and cold     fast, hot, low  fast, cold, high
===========================  ====================  ================  ==============  ================
lodrive, 60 GHz gain         at least 4 dB         7.61 dB           11.18 dB        9.87 dB
lodrive, push-push peak      at most 1.5 mA        0.70 mA           1.05 mA         1.06 mA
lodrive, RF pair mean peak                         0.56 mA           0.82 mA         0.84 mA
lodrive +2 dBm, gain                                                                 10.42 dB
lodrive +2 dBm, unit peak    at most 1.5 mA                                          1.39 mA
vce, largest VCE, LO off     at most 1.6 V         1.26 V            1.18 V          1.41 V
vce, vb_rf                                         1.89 V            1.89 V          2.09 V
wake, en to ready            at most 100 ns        90.17 ns          90.13 ns        90.11 ns
wake, branch error           at most 2 %           0.004 %           0.005 %         0.008 %
wake, clamp share            at least 0.1          0.24 to 0.33      0.39 to 0.42    0.43 to 0.55
wake, step left at ready                           2.3 to 3.4 %      3.4 to 3.7 %    4.1 to 5.3 %
pd, power-down current       at most 5 uA at 85 C  1.10 uA           1.41 uA         1.43 uA
pd, with clk stopped                               0.11 uA           0.38 uA         0.12 uA
pd, enabled current                                11.64 mA          12.17 mA        13.38 mA
===========================  ====================  ================  ==============  ================

Every block worked and met its rows at every crossing. At ff, 2.625 V and
-40 C the review of the first whole circuit saw a push-push unit at 1.9 mA
(R14), on the pair as it was before its emitter resistors. With them the
unit peaks at 1.06 mA with a 0 dBm LO and 1.39 mA at +2 dBm. The largest
VCE at fast, cold and high is the same 1.41 V that the vce row reaches at
fast_hot and -40 C. The power-down current is the clock gate on dvdd with
clk running, as at the corners.

Passives against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lumped passives take two global parameters, ``inductance_scale`` and
``capacitance_scale`` (1 by default), set at the top of the analog top and
passed to every balun, the shunt inductor and the tuning line. Each
inductance and capacitance is multiplied by its factor, and the series
resistors follow the inductance, so Q stays 10. A row or ``--at`` sets them.
signoff writes its value on a .param line both before and after the deck, so
the default line sits between two of signoff's, and ngspice keeps the last.
To confirm it, the run.sp of the slow_hot case with every passive 10% high
was run again with ``show`` in place of the transient. ngspice listed every
inductor at 1.1 times its drawn value (the tuning line at 11 pH, the shunt
inductor halves at 275 pH, the RF balun primary at 88 pH) and every winding
and line capacitor at 1.1 times its own. The balun imbalance itself (0.5 dB
and 5 degrees at band centre) is already in both balun models.

The ifbw bench runs RF tones at 59.5 and 63 GHz with the LO at 29.5 GHz, so
it gives the conversion gain at those two frequencies as well as the IF
droop. The rows with drawn values are from the sign-off run.

==============  ===========  ==================  ==================  ====================
Corner          Passives     Gain, 0.5 GHz IF    Gain, 4 GHz IF      Droop (at most 3 dB)
==============  ===========  ==================  ==================  ====================
slow_hot        drawn        7.72 dB             5.86 dB             1.86 dB
slow_hot        10% high     8.31 dB             6.41 dB             1.90 dB
slow_hot        10% low      6.81 dB             5.06 dB             1.75 dB
slow_cold       drawn        7.68 dB             6.68 dB             0.99 dB
slow_cold       10% high     8.20 dB             7.16 dB             1.04 dB
slow_cold       10% low      6.96 dB             6.07 dB             0.89 dB
==============  ===========  ==================  ==================  ====================

Every passive 10% high raises the gain by 0.5 to 0.6 dB, and 10% low
lowers it by 0.6 to 0.9 dB. The droop moves by 0.1 dB at most. The lowest
gain, 5.06 dB at 63 GHz, is well inside the gain rows (4 dB at 60 GHz, 3 dB
at 64 GHz), and the largest droop, 1.90 dB, inside the 3 dB limit.

2LO leakage at the band edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The leak bench takes the LO frequency as ``lo_freq``. The benches leak_28
and leak_31p5 run it with the LO at 28 and 31.5 GHz and read the 2LO tone
at 56 and 63 GHz over 4 to 6 ns, a whole number of periods of both. Their
rows (lo2_leakage_28 and lo2_leakage_31p5) hold it to -40 dBm over 10
fixed-seed mismatch samples at slow_cold, in CI. The crossings run gave the
same figures as the sign-off run:

========  ===========  ===========  ============  ==================================
LO        Worst        Median       Worst sample  Common-mode 2LO base current, peak
========  ===========  ===========  ============  ==================================
28 GHz    -46.9 dBm    -53.5 dBm    6             0.99 to 1.05 mA
31.5 GHz  -43.5 dBm    -48.9 dBm    6             1.44 to 1.53 mA
========  ===========  ===========  ============  ==================================

The upper edge is worse, as the review of the first whole circuit found
(R16), and the common-mode 2LO current in the RF bases is larger there.
Both edges meet the limit, by 3.5 dB at the upper one, and miss the plan's
-50 dBm target in their worst samples.

Gain, IF response and leakage at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The conversion, IF response and leakage benches were run at the two
crossings that no sign-off corner covers, with the same flags as
``make crossings`` (conv and ifbw without mismatch, leak over the row's 10
fixed-seed samples), on the extracted core. slow and cold is the slow_cold
corner itself and is in the sign-off run.

==============================  ================  ================  ================
Figure                          Limit             fast, hot, low    fast, cold, high
==============================  ================  ================  ================
Conversion gain, 57 GHz         at least 3 dB     10.92 dB          9.56 dB
Conversion gain, 60 GHz         at least 4 dB     11.18 dB          9.87 dB
Conversion gain, 64 GHz         at least 3 dB     11.26 dB          10.16 dB
IF droop, 4 against 0.5 GHz     within 3 dB       1.01 dB           0.52 dB
2LO at rf_in, worst sample      at most -40 dBm   -42.5 dBm (6)     -44.1 dBm (6)
2LO at rf_in, median                              -49.0 dBm         -50.2 dBm
==============================  ================  ================  ================

Each run took 224 to 284 s (conv), 66 to 88 s (ifbw) and 590 to 616 s
(leak, 10 samples) of CPU time. Every figure meets its row, and the gain at
fast, cold and high (9.9 dB at 60 GHz) is the lowest of the fast cases,
because the cold HBTs need more LO swing for the same pulse current.

LO drive with the passives moved
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two LO-drive rows hold the window between a weak LO at slow_hot and a
strong one at fast_hot. The LO balun's swing follows its inductance and
capacitance, so the lodrive bench was run at both ends of the window with
every passive 10 % high and 10 % low, on the extracted core:

=========================  ==============  ================  ===========  ===========
Case                       Limit           drawn (sign-off)  10 % high    10 % low
=========================  ==============  ================  ===========  ===========
slow_hot, LO -2 dBm, gain  at least 4 dB   5.60 dB           6.41 dB      4.44 dB
fast_hot, LO +2 dBm, peak  at most 1.5 mA  1.43 mA           **1.70 mA**  1.18 mA
=========================  ==============  ================  ===========  ===========

With every passive 10 % high, a push-push unit at fast_hot peaks at
1.70 mA with a +2 dBm LO, over the project's 1.5 mA rule. The same case gave
1.26 mA at 0 dBm and 1.47 mA at +1 dBm, so the window there ends about 1 dB
above the nominal LO instead of 2 dB. The p side's unit carries more than the
n side's (1.70 against 1.21 mA), because the balun's imbalance grows as its
resonance moves. With every passive 10 % low the weak-LO gain at slow_hot
keeps 0.44 dB above its row. Moving the LO balun's swing down to cure the
high case would take that margin, so the window cannot hold both rows
against 10 % on every passive together with 2 dB on the LO. The case stands
in signoff/pending as an unmet figure of the crossings, with the reason. It
stays inside the kit's 3 mA model limit and under ikf (2.25 mA).

Not run at the crossings: vce, wake and pd with the passives moved. They
run with the LO and RF off, where the passives carry only DC through their
series resistors.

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

CI is budgeted at 130 core-minutes for every configuration of this macro
together. The RF decks now use KLU, end each transient at the end of its
read window, and settle for a parameter settle_ns before it: 2 ns for conv,
lodrive, gain60, ifbw and power, and 0.5 ns for leak, which reads 15 LO
periods (30 periods of 2LO, about 0.5 ns) where it read 1 ns. The core's
own row runs one 60 GHz transient (gain60 deck) rather than the three of
conv. Each shortened bench was run once more at its worst corner with a
longer settling (``--at settle_ns``), on the final circuit, with the
figures below. The conv, lodrive, ifbw and power pairs ran on trees
b28e9cf and f83b3cf, which differ only in documents. The leak pairs ran on
the working tree that became 238416a, the long fast_hot one on b28e9cf
with the former 1 ns window. Each figure moved by less than the 0.2 dB (2 %
for a current) allowed.

==========================  ===========  =============  =============  ==========
Bench and figure            Corner       Short          Long           Change
==========================  ===========  =============  =============  ==========
leak, p2lo_dbm, 10 samples  fast_hot     0.5 ns settle  3 ns settle    0.068 dB at most
leak, icm_2lo_a             fast_hot     0.5 ns         3 ns           0.65 % at most
leak_31p5, p2lo_dbm, 10     slow_cold    0.5 ns         3 ns           0.129 dB at most
leak_31p5, icm_2lo_a        slow_cold    0.5 ns         3 ns           0.92 % at most
conv, gain_57_db            slow_cold    7.2721 dB      7.2824 dB      0.010 dB
conv, gain_60_db            slow_cold    7.0527 dB      7.0534 dB      0.001 dB
conv, gain_64_db            slow_cold    7.1043 dB      7.1006 dB      0.004 dB
conv, ifout_2lo_cm_v        slow_cold    41.225 mV      41.118 mV      0.26 %
lodrive +2 dBm, unit peak   fast_hot     1.2195 mA      1.2199 mA      0.03 %
lodrive +2 dBm, gain        fast_hot     9.9596 dB      9.9324 dB      0.027 dB
lodrive -2 dBm, gain        slow_hot     5.3441 dB      5.3210 dB      0.023 dB
ifbw, droop_db              slow_hot     1.9896 dB      1.9942 dB      0.005 dB
power, pdc_mw               tt           41.490 mW      41.464 mW      0.06 %
==========================  ===========  =============  =============  ==========

With the leak deck's former 1 ns settling and 1 ns window, the fast_hot
samples had moved by 0.037 dB at most against the same long run. The
0.5 ns deck took 199 s of CPU for the 10 fast_hot samples against 275 s for
1 ns of settling and the same window, side by side.

The long runs of conv, lodrive, ifbw and power settled 6 ns. The records
are ``signoff sim signoff/strathmix.toml BENCH --corner CORNER [--at
settle_ns=N]`` runs. The model bench's own settling check is under
"Real-number model" below. The CPU time of the whole CI and of each bench
is in the README.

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
the product RTL, so ready follows en, clk and rst_n exactly as on silicon.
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

From the model bench in the sign-off run of 95fffc0, whole strathmix_analog
extracted, no mismatch. The CPU time is the sum over the bench's ngspice
runs in that run, logged by a wrapper around ngspice (see the README).

=====================================  ========  =========  ========  ========
Figure                                 tt        slow_cold  slow_hot  fast_hot
=====================================  ========  =========  ========  ========
conversion_gain_57_db                  8.95      7.21       7.51      9.71
conversion_gain_60_db                  8.41      6.77       7.00      9.35
conversion_gain_64_db                  8.17      6.98       6.14      8.93
lo_gain_slope_db_per_db                0.271     0.137      0.663     0.484
lo_gain_curvature_db_per_db2           -0.091    -0.065     -0.104    -0.116
if_pole_ghz                            14.3      15.5       7.73      15.5
input_p1db_dbm                         -14.4     -12.7      -14.2     -15.8
rapp_smoothness                        1.07      1.16       1.02      1.07
lo2_leakage_dbm                        -51.7     -51.3      -51.8     -52.9
lo2_leakage_slope_db_per_db            1.31      1.16       1.33      1.53
supply_current_enabled_ma              16.60     16.27      13.52     16.83
supply_current_lo_off_ma               11.88     11.63      9.86      12.54
supply_current_power_down_ua           0.057     0.042      0.067     0.100
transistor_gain_60_db                  8.57      7.05       7.04      9.42
model gain, 60 GHz, -30 dBm            8.38      6.75       6.97      9.31
gain_error_db (within 1 dB)            -0.19     -0.30      -0.08     -0.10
transistor gain, LO at -2 dBm          7.64      6.46       5.30      8.00
model gain, LO at -2 dBm               7.48      6.22       5.23      7.88
gain_error_lo_weak_db (within 1 dB)    -0.16     -0.24      -0.08     -0.12
ip1db_dbm (stretch, at least -20)      -14.4     -12.7      -14.2     -15.8
=====================================  ========  =========  ========  ========

The transistor gains agree with the conv bench's at 60 GHz in the same run
(8.57, 7.05, 7.04 and 9.42 dB). The model reads 0.1 to 0.3 dB low, which
the core stage's fit leaves against the whole chain, and the weak-LO error
is about the same, so the gain law in LO power adds little of its own. The
power-down current is read at the corner's own temperature and without the
sequencer, whose gates the pd row counts as well. The leakage is that of
the circuit without mismatch, which leaves the baluns' imbalance alone. It
lies 5 to 7 dB under the worst of the leak row's 10 samples at each corner.
``make model-band`` gives the model's error at 57 and 64 GHz (below).

``make model-band`` (the model_band bench at each corner, run four at a
time on tree ac97340 with uncommitted documents, which holds the circuit of
the sign-off run) gave the model's error against the whole chain at the
band edges, each with the LO at its own frequency:

==========  ==============  ==============  ==============  ==============
Corner      57 GHz          60 GHz          64 GHz          60 GHz, -2 dBm
==========  ==============  ==============  ==============  ==============
tt          -0.022 dB       -0.187 dB       -0.137 dB       -0.165 dB
slow_cold   -0.076 dB       -0.301 dB       -0.140 dB       -0.239 dB
slow_hot    -0.079 dB       -0.077 dB       -0.012 dB       -0.078 dB
fast_hot    -0.058 dB       -0.103 dB       -0.092 dB       -0.117 dB
==========  ==============  ==============  ==============  ==============

Fitting the band edges with the LO at 28 and 31.5 GHz took the errors at
57 and 64 GHz from +0.6 and -0.7 dB at tt (R20) to under 0.15 dB at every
corner.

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
the whole extracted strathmix_analog with the LO damper. The gain bench is
one 8 ns transient of the whole macro with the RF at twice lo_freq plus
if_freq, read over 6 to 8 ns. It prints the conversion gain, the RF input
return loss from the incident and reflected waves at rf_in, the RF pair's
average current and the largest HBT unit peak. The datasheet shows the
curves, and ``doc/curves/`` keeps their figures, each file naming its
command and tree. The sweeps ran three at a time with two runs each, on
trees c1a09ce, 7cd13a4 and f83b3cf, which hold the same circuit and benches
(they differ in documents and in the model bench, which no curve runs). The
tree 7cd13a4-dirty of two sweeps had an uncommitted datasheet edit.

===================  =====================================  ====  ======
Sweep                Points                                 Runs  CPU
===================  =====================================  ====  ======
gain, tt             RF 57 to 64 GHz in 1 GHz steps         8     1404 s
gain, slow_cold      same                                   8     1555 s
gain, slow_hot       same                                   8     1365 s
gain, fast_hot       same                                   8     1437 s
LO power, tt         -6 to +4 dBm in 2 dB steps             6     869 s
LO power, slow_cold  same                                   6     909 s
LO power, slow_hot   same                                   6     858 s
LO power, fast_hot   same                                   6     1030 s
IF, tt               0.5, 1, 2, 3, 4, 5 and 6 GHz           7     1297 s
RF power, tt         -35 to -10 dBm                         8     1470 s
wake, slow_cold      nominal and the clamp row's 3 samples  4     118 s
===================  =====================================  ====  ======

One gain run on the whole block took about 175 s of CPU, with up to eight
runs sharing the machine. The figures:

- Conversion gain over 57 to 64 GHz with a 0 dBm LO: 8.26 to 8.93 dB at tt,
  7.05 to 7.28 dB at slow_cold, 6.10 to 7.56 dB at slow_hot and 8.96 to
  9.71 dB at fast_hot. The gain falls towards 64 GHz at every corner but
  slow_cold.
- RF input return loss with the LO on, 4.59 dB at worst (64 GHz, slow_hot)
  and 7.21 dB at best (57 GHz, fast_hot). The drawn block reflects more
  than the core alone did (7.2 to 11.7 dB), because the RF pin straps'
  inductance and the wiring sit between the shunt inductor and the pair.
  No row holds it, since the specification has none for the match.
- The input 1 dB compression point on transistors at tt, -13.4 dBm,
  interpolated between the points at -15 and -12.5 dBm against the gain at
  -35 dBm (8.57 dB).
- The gain at 60 GHz against LO power, with the window of the rows
  (-2 to +2 dBm), is tabulated in the datasheet's operating conditions. At
  slow_hot it is 2.99 dB at -4 dBm and 5.32 dB at -2 dBm.
- The gain at a 6 GHz IF at tt, 6.41 dB, 2.28 dB under the gain at
  0.5 GHz, and 1.25 dB of droop at 4 GHz.

``make noise`` runs the noise bench at each corner with the RF pair held at
the average current that the gain sweep printed at 60 GHz, and
``benches/noise_estimate.py`` turns it into the noise figure estimate that
the datasheet gives with its method (14.1 to 17.1 dB SSB, 11.1 to 14.1 dB
DSB, worst at slow_hot). The IF side is 84 to 92 % of the referred noise.
In the 1 GHz records of that run, the HBTs' base-side resistances (rbi, rb,
re and rbp) give 57 to 71 % of the output noise and collector shot noise
16 to 27 %. In the ngspice source, the VBIC noise routine puts the rbp
source between the emitter's internal and external nodes, where rbp itself
does not sit. That source alone is 8 to 25 % of the 1 GHz output noise. We
kept the figures as ngspice gives them, so the estimate leans pessimistic,
by about 0.6 dB at tt if rbp's share were dropped.
The noise runs were not repeated on the whole extracted block, so these
figures belong to the circuit with the core alone extracted and the
undamped LO.

The model's curve on the compression plot comes from a model run at tt on
the same circuit (``doc/curves/model_tt.csv``, model bench, whole block
extracted, tree ac97340 with uncommitted documents), which fitted an input
P1dB of -14.4 dBm against the transistors' -13.4 dBm, so the model
compresses about 1 dB early. It fits the Rapp law to the core stage at -20
and -12 dBm, while the transistor points hold the front end as well.
