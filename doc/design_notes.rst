Design notes
============

These notes set the measured figures of the first whole circuit beside the
budgets of the plan. Every figure is from the schematic, with every analog
block as transistors and the passives as lumped models with a Q of 10. The
run that made each figure is named with it. "Sign-off run" means the whole
``signoff run signoff/strathmix.toml`` behind the README's results, and
"stages run" means ``make stages``.

How the chain works
-------------------

The RF balun turns the 50 ohm single-ended input into a differential drive on
the RF pair's bases. A centre-tapped shunt inductor from base to base
resonates the base capacitance near 60 GHz, and its centre tap and the
balun's both sit on vb_rf, which carries 1.5 pF of decoupling. The LO balun
drives the push-push pair, whose collectors carry rectified LO pulses at
twice the LO frequency. These reach the RF pair's emitters through the
tuning line, so the pair's transconductance is switched at 2LO and the
RF tone mixes down to 1 GHz on the collectors. Emitter followers with
degenerated tails buffer the IF into the 50 ohm load.

We kept the plan's sizes except where noted. The push-push pair has 8 units
a side instead of 6, because 6 units reached 2.8 mA peak a unit. The shunt
inductor is one coil with coupled halves instead of two separate inductors,
and the tuning line is 10 pH, both to hold 2LO leakage down (see the design
failures). A 30 fF bypass sits across each IF load.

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
     - +5.5 dB with the balun (bases at -24.5 dBm)
   * - Mixing stage, bases to collectors
     - +9.5 dB
     - +7.8 dB (collectors at -16.8 dBm)
   * - Losses at 60 GHz not counted above
     - -3 dB
     - inside the two lines above
   * - Emitter followers into 50 ohm
     - -3.3 dB
     - -3.4 dB (outputs at -20.2 dBm)
   * - Total
     - +9.7 dB
     - +9.8 dB (sign-off run, conv at tt)

The input network and balun together give 1 dB less than the plan's balun
and step-up lines. The stages run reads the port at -31.7 dBm of voltage, so
about 1.7 dB of the available power is reflected. The balun alone loses
3.5 dB between 50 ohm ports at 60 GHz (balun bench, ``make stages``), but in
the circuit it works into the high resistance of the resonant bases, where
the step-up makes up most of that. The mixing stage gives 7.8 dB against the
plan's 9.5 dB less 3 dB of unlisted losses, so 1.3 dB more than planned.

The short tuning line is the reason the gain is not higher. With 60 pH the
chain gave 13.1 dB at tt, but the 2LO leakage rose with the gain, dB for dB
(see the design failures). The levers still open are the LO drive (40 pH
balun halves now) and the bypass across the loads, each limited by a
neighbouring row: the unit peak current and the IF droop.

Gain over corners, from the sign-off run (conv bench):

================  =======  =======  =======  ============
Corner            57 GHz   60 GHz   64 GHz   unit peak
================  =======  =======  =======  ============
tt                9.4 dB   9.8 dB   10.1 dB  1.08 mA
slow_cold         8.7 dB   8.9 dB   9.0 dB   1.23 mA
slow_hot          5.9 dB   6.3 dB   6.5 dB   0.67 mA
fast_hot          8.8 dB   9.6 dB   10.2 dB  0.97 mA
================  =======  =======  =======  ============

slow_hot is the weakest corner. There the LO swing gives the least mixing
current (0.67 mA peak a unit against 1.08 mA at tt), because the same swing
is fewer thermal voltages when hot. The largest unit peak is 1.23 mA at
slow_cold, under the 1.5 mA rule.

DC power
--------

From the sign-off run (power bench, tt, acceptance stimulus):

================================  ===========  ===========
Branch                            Budget       Measured
================================  ===========  ===========
avdd, every branch of the macro   14.8 mA      13.15 mA
iref pin, from avdd               0.1 mA       0.10 mA
dvdd                              0            0.5 nA
Total power                       37.3 mW      33.1 mW
================================  ===========  ===========

The follower tails carry 4.2 mA a side (0.70 mA a unit, wake bench at tt
with the LO off) against the plan's 5 mA. The tail reference unit gets 88 uA
of the 100 uA, and the tail bases take the rest. The tails were left there,
since the followers still lose only 3.4 dB.

Headroom and breakdown
----------------------

The vce bench holds the LO off at 2.625 V and runs at -40 C and 85 C at every
corner, which covers the plan's fast_hot case and the cold case at high
supply. From the sign-off run, the largest VCE of any enabled HBT is 1.47 V
(fast_hot process at -40 C, in a follower tail), against the kit's 1.6 V.
vb_rf is 2.09 V at 2.625 V, so the RF pair sits at 1.32 V at tt and -40 C.

IF response
-----------

From the sign-off run (ifbw bench), the gain at 4 GHz IF is 0.6 to 1.75 dB
below the gain at 0.5 GHz, worst at slow_hot, against the 3 dB limit. The
plan expected under 0.7 dB from the IF side. The collector bypass lowers the
load pole, and at slow_hot the input network's own slope between 59.5 and
63 GHz adds the rest. Without the bypass the droop at slow_hot was 1.05 dB
(see the design failures).

2LO leakage
-----------

From the sign-off run (leak bench, 10 fixed-seed mismatch samples a corner):

==========  ===========  ===========
Corner      Worst        Median
==========  ===========  ===========
tt          -45.1 dBm    -52.8 dBm
slow_cold   -45.1 dBm    -51.7 dBm
slow_hot    -47.3 dBm    -54.7 dBm
fast_hot    -45.2 dBm    -60.0 dBm
==========  ===========  ===========

The limit is -40 dBm and the plan's target -50 dBm in every sample, which
the worst samples miss by about 5 dB. The common-mode 2LO current in the RF
bases is 0.77 to 1.25 mA peak over every sample (icm_2lo_a). Mismatch of the
RF pair turns it into a differential current, and the input network, tuned
for the band, carries it to rf_in as it carries the RF. The balun imbalance is 0.51 dB and 5.0 deg at
60 GHz (balun bench).

The LO balun's imbalance is 0.41 dB and 0.95 deg at 29.5 GHz (balun bench),
not the plan's 5 deg, because capacitance moves the phase little on its small
40 pH halves. The RF balun has the full imbalance.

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

The clock-gating cell (sg13g2_lgcp_1) takes most of the clk-running figure,
1.2 uA at tt, because its own clock input still switches. The macro's avdd
and iref part is 0.1 to 0.4 uA, under the plan's 1 uA target. Every bias
switch and pull-down carries under 3 nA in power-down at tt.

From the sign-off run (wake bench), en to ready is 90.1 to 90.2 ns at every
corner with en rising 0.3 ns after a clk edge, the worst phase. The clamp
releases 9.95 ns before ready. At ready every branch checked (the avdd total,
the iref pin, one unit each of the RF pair, push-push pair, followers and
tails, and both reference units) is within 0.008 % of its average 160 to
210 ns later. The bias has settled long before, since ready comes 70 ns
after bias_en.
Before the wake the bench sits in power-down with 0.1 to 0.2 uA on avdd.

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
after the self-heating has settled. Single runs at each corner, schematic:

==========  ========  ===============  ===============  ========
Corner      i_ef      reference unit   tail, each side  tail with 100 uA
==========  ========  ===============  ===============  ===============
tt          116.1 uA  100.7 uA         4.94 mA          4.23 mA
slow_cold   114.2 uA  100.1 uA         4.86 mA          4.17 mA
slow_hot    113.3 uA  83.1 uA          4.02 mA          3.46 mA
fast_hot    117.8 uA  106.2 uA         5.21 mA          4.49 mA
==========  ========  ===============  ===============  ===============

The extra current is fixed, while the base current follows the HBTs' current
gain, so slow_hot still runs 20 % low (the bases take 30 uA there) and
fast_hot 4 % high. A beta helper between the reference unit's collector and
the tail base line would hold every corner, but it sits in the core and
needs a stability run of its own.

The fix costs about 1.4 mA from avdd at tt. Single runs after the change, on
the schematic, gave 36.7 mW at tt (power bench, against 33.1 mW in the
sign-off run above), a largest VCE of 1.43 V instead of 1.47 V (vce bench,
every corner, since the tails now drop more across their degeneration),
10.1 dB at 60 GHz at tt and 6.6 dB at slow_hot (conv bench), an IF droop of
1.73 dB at slow_hot (ifbw bench), a worst 2LO leakage of -45.1 dBm over the
10 samples at slow_cold (leak bench), and 1.76 uA in power-down at fast_hot
(pd bench). All but the vce run also had the level shifter change below. The
DC power table and the tail figures in the sections above are from the
sign-off run before the change.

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
slow_cold   -0.45 ns          0.21 ns          259 uA              15 uA
slow_hot                      0.26 ns                              10 uA
fast_hot                      0.18 ns                              17 uA
==========  ================  ===============  ==================  =================

These are single wake runs on the schematic. The inverter columns were run
only at tt and slow_cold. The harm of the overlap was small. A design-time
copy of the wake bench that also saved every switch current showed about
0.08 pC through the reference pull-down at each edge, at a peak of 0.25 to
0.29 mA. The NOR pair delays bias_on at wake-up by about 0.8 ns, and en to
ready stays at 90.1 to 90.2 ns. The clamp's level
shifter is the same cell, so the clamp's two gates now also break before
make.

IF clamp
--------

The clamp is a transmission gate across if_p and if_n. The sequencer turns
it on as en falls and releases it at count 6, one cycle before ready. With
the LO and RF off and no mismatch the outputs are symmetric, and the wake
bench reads 2 uV while clamped. With mismatch the outputs settle to an offset
of a few millivolts, and the wake-up passes through a phase of its own on the
way. The followers and tails come up about 10 ns before the mixing stage, and
for that time the outputs carry the followers' offset alone, often with the
other sign.

Here is sample 1 of the wake bench at slow_cold (schematic), read from the
differential output in a design-time copy of the bench that wrote it out:

* In power-down the differential is zero and the common mode sits at 1.71 V.
* From 325 to 335 ns only the followers run. The differential is +1.55 mV
  with the clamp and +2.10 mV without it, and the common mode falls to
  1.45 V.
* From 338 ns the mixing stage runs. The differential is -0.75 mV with the
  clamp and -0.97 mV without it.
* The clamp lets go at 380.6 ns. The output reaches -1.03 mV by 383 ns and
  creeps back to the settled -0.98 mV. ready rises at 390.5 ns.

The followers' output resistance is about 10 ohm a side, so a clamp of about
50 ohm only cuts the differential to three quarters. That sets the clamp's
job. While it is on, it ties the outputs in power-down and takes a quarter
to a half off whatever differential the followers put out during wake-up.
At release a DC-coupled next stage sees one step, the part of the settled
offset that the clamp was holding back, which must stay under 4 mV and
settle before ready.

The 4 mV comes from the spread of the offset. The 10 samples below have an
rms offset of 2.6 mV, so about 8 mV at three sigma. The clamp holds back a
quarter of the offset at slow_cold and up to 45 % at fast_hot, where its MOS
devices are strongest (wake bench, extracted core, 3 samples a corner), so
the step stays near 3.5 mV at three sigma. A first bound of 2 mV, set from
schematic samples at slow_cold, was missed on the extracted core at
fast_hot (see the design failures).

The wake bench prints the largest differential from the enable edge to the
release (if_clamped_v), the largest change of the differential from 2 ns
before the release to 100 ns after ready (if_step_mv), and the settled
offset (if_offset_mv). The clamp_release_step row of the sign-off
configuration holds if_step_mv under 4 mV over 3 mismatch samples at every
corner. Without mismatch the figure is a few microvolts, so the row is judged
on the samples alone. A wake without the clamp is run with
``--at clamp_released=1``, a bench parameter that holds the macro's clamp
input low.

Wake bench at slow_cold, 10 mismatch samples, schematic, with the clamp and
with clamp_released=1:

======  ==============  ================  ================  ============
Sample  settled offset  before release,   before release,   step at
                        clamp on          clamp released    release
======  ==============  ================  ================  ============
1       0.98 mV         1.55 mV           2.11 mV           0.37 mV
2       2.27 mV         2.01 mV           2.76 mV           0.57 mV
3       0.29 mV         0.83 mV           1.13 mV           0.16 mV
4       3.87 mV         3.46 mV           4.69 mV           0.94 mV
5       2.56 mV         1.97 mV           2.56 mV           0.63 mV
6       2.11 mV         1.62 mV           2.11 mV           0.63 mV
7       1.00 mV         1.48 mV           2.01 mV           0.25 mV
8       2.80 mV         2.18 mV           2.80 mV           0.66 mV
9       3.09 mV         2.50 mV           3.38 mV           0.72 mV
10      4.22 mV         3.24 mV           4.22 mV           1.15 mV
======  ==============  ================  ================  ============

With the clamp released the step at release is under 5 uV in every sample.
Over 3 samples at each corner (wake bench, every row) the step was 0.26 to
0.84 mV at tt, 0.15 to 0.57 mV at slow_cold, 0.26 to 0.76 mV at slow_hot and
0.31 to 1.05 mV at fast_hot.

The clamp keeps its size. A stronger clamp moves more of the offset into the
release step and loads the outputs (see the design failures), and cutting
the differential to a tenth of the released one would take about 30 times
today's width. A clamp of a quarter of today's width gave only 0.03 dB less
IF droop at slow_hot. A clamp across the RF pair's collectors, where the source is
150 ohm, would hold more for its width, but its capacitance would land on the
load pole that sets the IF response, and it would need a core port.

Long mismatch runs
------------------

``make mismatch`` runs two benches at slow_cold with more mismatch samples
than sign-off does, and CI does not run it. It runs the branches bench over
20 samples and the leak bench over 50. ``signoff sim`` prints each figure's
range and sigma over the samples, and judges the 2LO leakage row over the 50.

The branches bench over 20 samples at slow_cold (schematic), against the run
without mismatch:

=============================  ==============  ===================  ========
Figure                         no mismatch     20 samples           sigma
=============================  ==============  ===================  ========
tail current, if_p side        4.86 mA         4.73 to 5.15 mA      0.10 mA
tail current, if_n side        4.86 mA         4.66 to 5.13 mA      0.11 mA
push-push unit, LO off         47.4 uA         40.5 to 64.2 uA      7.0 uA
VBE-mirror reference unit      48.5 uA         47.6 to 51.0 uA      0.84 uA
tail reference unit            100.1 uA        97.9 to 104.9 uA     1.9 uA
i_lo                           49.5 uA         48.7 to 52.1 uA      0.85 uA
i_ef                           114.2 uA        111.5 to 120.1 uA    2.2 uA
vb_rf                          1.889 V         1.888 to 1.891 V     0.7 mV
=============================  ==============  ===================  ========

The push-push unit is the widest, because one unit's VBE is set against the
single reference unit with nothing to degenerate either. The 50-sample leak
run has not been run yet.

Range crossings
---------------

The four sign-off corners pair slow process with low supply and fast
process with high supply. The specification's ranges also allow the other
pairings, so ``make crossings`` runs each block's shortest bench once where
the ranges cross, on the schematic:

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
cold and high once more at +2 dBm for the unit peak.

Every figure below is from one ``make crossings`` run on the schematic. The
run had the push-push emitter resistors, but not yet the follower tail base
current from the i_ef mirror or the break-before-make level shifter.
Each limit is the specification's, or the project's for the unit peak and
VCE. The pd limit binds at 85 C, so it holds only the fast, hot and low
case, and the two cold cases are shown for scale.

=========================  ====================  ================  ==============  ================
Bench, figure              Limit                 slow and cold     fast, hot, low  fast, cold, high
=========================  ====================  ================  ==============  ================
lodrive, 60 GHz gain       at least 4 dB         7.75 dB           11.30 dB        9.72 dB
lodrive, unit peak         at most 1.5 mA        0.68 mA           1.04 mA         1.04 mA
lodrive +2 dBm, gain                                                               10.21 dB
lodrive +2 dBm, unit peak  at most 1.5 mA                                          1.36 mA
vce, largest VCE, LO off   at most 1.6 V         1.26 V (RF pair)  1.20 V (tail)   1.45 V (tail)
vce, vb_rf                                       1.89 V            1.89 V          2.09 V
wake, en to ready          at most 100 ns        90.17 ns          90.13 ns        90.11 ns
wake, branch error         at most 2 %           0.004 %           0.004 %         0.009 %
pd, power-down current     at most 5 uA at 85 C  1.10 uA           1.41 uA         1.43 uA
pd, with clk stopped                             0.11 uA           0.38 uA         0.13 uA
pd, enabled current                              10.24 mA          10.66 mA        11.73 mA
=========================  ====================  ================  ==============  ================

Every block worked and met its rows at every crossing. At ff, 2.625 V and
-40 C the design review of the first whole circuit saw a push-push unit at
1.9 mA (R14), on the pair as it was before its emitter resistors. With them
the unit peaks at 1.04 mA with a 0 dBm LO and 1.36 mA at +2 dBm. The largest
VCE at fast, cold and high is the same 1.45 V that the vce row already
reaches at fast_hot and -40 C. The power-down current is the clock gate on
dvdd with clk running, as at the corners.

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
and line capacitor at 1.1 times its own, for example 66 fF on the LO balun's
lower end. The balun imbalance itself (0.5 dB and 5 degrees at band centre)
is already in the balun models.

The ifbw bench runs RF tones at 59.5 and 63 GHz with the LO at 29.5 GHz, so
it gives the conversion gain at those two frequencies as well as the IF
droop. The rows with drawn values come from single ``signoff sim``
runs of ifbw at the same corners, not from ``make crossings``.

==============  ===========  ==================  ==================  ====================
Corner          Passives     Gain, 0.5 GHz IF    Gain, 4 GHz IF      Droop (at most 3 dB)
==============  ===========  ==================  ==================  ====================
slow_hot        drawn        8.16 dB             6.39 dB             1.77 dB
slow_hot        10% high     8.82 dB             6.94 dB             1.87 dB
slow_hot        10% low      7.07 dB             5.50 dB             1.57 dB
slow_cold       drawn        7.80 dB             6.93 dB             0.87 dB
slow_cold       10% high     8.44 dB             7.48 dB             0.96 dB
slow_cold       10% low      6.89 dB             6.18 dB             0.70 dB
==============  ===========  ==================  ==================  ====================

Every passive 10% high raises the gain by 0.55 to 0.66 dB, and 10% low
lowers it by 0.75 to 1.09 dB. The droop moves by 0.2 dB at most. The lowest
gain, 5.50 dB at 63 GHz, is well inside the gain rows (4 dB at 60 GHz, 3 dB
at 64 GHz), and the largest droop, 1.87 dB, inside the 3 dB limit.

2LO leakage at the band edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The leak bench takes the LO frequency as ``lo_freq``. The benches leak_28
and leak_31p5 run it with the LO at 28 and 31.5 GHz and read the 2LO tone
at 56 and 63 GHz over 4 to 6 ns, a whole number of periods of both. Their
rows (lo2_leakage_28 and lo2_leakage_31p5) hold it to -40 dBm over 10
fixed-seed mismatch samples at slow_cold, in CI. From the ``make crossings`` run:

========  ===========  ===========  ====================  ==================================
LO        Worst        Median       Worst sample          Common-mode 2LO base current, peak
========  ===========  ===========  ====================  ==================================
28 GHz    -47.5 dBm    -55.5 dBm    10                    0.83 to 0.85 mA
31.5 GHz  -46.4 dBm    -51.9 dBm    10                    1.17 to 1.21 mA
========  ===========  ===========  ====================  ==================================

The upper edge is worse, as the design review of the first whole circuit
found (R16), and the common-mode 2LO current in the RF bases is 40% larger
there. Both edges meet the limit by more than 6 dB, and miss the plan's -50
dBm target in their worst samples.

Not run at the crossings: conv (57 and 64 GHz), leak at 29.5 GHz and ifbw
at the three crossings of process, supply and temperature, and lodrive,
vce, wake and pd with the passives moved.
=======
Layout
------

Only the core is drawn. ``make layout`` runs ``layout/core.py``, which places
the kit's fixed npn13G2 cell and draws rsil, rhigh, rppd and cap_cmim with
the kit's SG13_dev PCells, joined by straight straps and via stacks. The
picture is made by ``make picture``.

.. image:: core_layout.png
   :width: 60%

The core is 106.8 by 196.9 um. From the bottom up it holds the 0.5 pF MIM on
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

The unit's emitter nets of the push-push pair and the tails, and the nodes
of the tail reference chain, are labelled with their schematic names. The
extracted netlist then keeps the names of XQ3_*, XQ4_*, XQ7_*, XQ8_* and both
reference units, so that @q.xdut.xcore.xq3_1.qnpn13g2[ic] can be probed. The
RF pair's and the followers' units are parallel on the same nets, and
extraction merges them, so @q.xdut.xcore.xq1_1.qnpn13g2[ic] does not exist
in the extracted netlist.

Figures of the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/core.toml --only drc,lvs,pex`` found no DRC error in the
kit's KLayout deck and matched LVS. The coupling figures are from the
coupling bench (``layout/coupling.py`` on the extracted netlist, through
``signoff sim signoff/core.toml coupling``), which has one project row:
the largest p-n difference at most 0.5 fF.

==========================================  ==================  ====================
Figure                                      Value               Run
==========================================  ==================  ====================
Area (core.area_um2)                        21,027 um2          drc, lvs, pex run
Wiring capacitance (core.wiring_fF)         657 fF              drc, lvs, pex run
e_rf to rf_p, rf_n                          3.102, 3.153 fF     coupling bench
c_lo to lo_p, lo_n                          1.069, 1.081 fF     coupling bench
e_rf to lo_p, lo_n and c_lo to rf_p, rf_n   0 fF                coupling bench
Largest p-n difference                      0.051 fF            coupling bench
==========================================  ==================  ====================

The 0.051 fF comes from the RF pair's twist, 1.2 um from the upper row's
emitter strap. It is a tenth of the 0.5 fF allowed.

The drawn wiring is heavier than the estimates that the schematic carried
before the layout. Each figure below is the sum of every extracted capacitor
on the net, from ``signoff extract signoff/core.toml core``, and includes the
bars inside each unit.

==========  ================  ===============
Net         Former estimate   Extracted
==========  ================  ===============
rf_p, rf_n  4 fF              12.5, 12.6 fF
lo_p, lo_n  4 fF              14.4, 14.5 fF
e_rf        6 fF              22.8 fF
c_lo        6 fF              21.0 fF
col_p       8 fF              35.4 fF
col_n       8 fF              36.2 fF
if_p        15 fF             27.5 fF
if_n        15 fF             26.4 fF
==========  ================  ===============

Of these, 1.5 fF lies between rf_p and rf_n, 3.6 fF between lo_p and lo_n
and 4.6 fF between col_p and col_n, with their tracks at least 1.6 um apart.

Conversion gain, extracted against schematic, conv bench at tt:

==========  ==================================  ================
Frequency   Schematic, with the wire estimates  Extracted core
==========  ==================================  ================
57 GHz      9.43 dB                             10.41 dB
60 GHz      9.86 dB                             10.55 dB
64 GHz      10.16 dB                            10.57 dB
==========  ==================================  ================

The schematic figures are from ``signoff sim signoff/strathmix.toml conv
--corner tt``. On the extracted core, ``signoff sim signoff/core.toml conv
--corner tt`` gave no judged figure: the bench measures the peak current of
XQ1_1, which the extracted netlist does not have, so ngspice returned exactly
0 and signoff voided the run. The extracted figures above come from the
bench's own post command (``benches/tone.py``) run on the waveforms that
this run wrote, so they are not a sign-off value. The same run measured a
push-push unit peak of 0.91 mA (XQ3_1) against 0.84 mA on the schematic. The
gain rose by 0.7 dB, and the design failures record that 2LO leakage has so
far risen with the gain dB for dB. The leak bench was not run on the
extracted core.

A planted layout fault, ``tests/faults/rf_riser_track.patch``, makes the RF
pair's lower-row base risers ignore the twist, so two pairs right of the
centre line land on the other base net. ``signoff run signoff/core.toml
--only faults`` found it caught by LVS.

What was not run
----------------

The model, the sequencer's self-checking bench, its reset test and its flow
are not built, nor is the drawn core or its extraction. Noise was not
simulated. These stand in signoff/pending. The crossings of the ranges were
run as listed under "Range crossings".
