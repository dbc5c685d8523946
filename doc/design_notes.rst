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

What was not run
----------------

The model, the sequencer's self-checking bench, its reset test and its flow
are not built, nor is the drawn core or its extraction. Noise was not
simulated. These stand in signoff/pending. The crossings of the ranges were
run as listed under "Range crossings".
