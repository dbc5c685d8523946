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

==============================  ===========  ===========
Branch                          Budget       Measured
==============================  ===========  ===========
avdd, every branch of the macro 14.8 mA      13.15 mA
iref pin, from avdd             0.1 mA       0.10 mA
dvdd                            0            0.5 nA
Total power                     37.3 mW      33.1 mW
==============================  ===========  ===========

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
are not built. The drawn core was run through DRC, LVS, extraction, the
coupling bench and the conv bench at tt only. Its conversion gain row
(core_gain_60) is not measured until the conv bench stops probing XQ1_1, and
no other bench was run on the extracted core. Noise was not
simulated. The crossings of the ranges outside the four corners were not run
except the two in the vce row. These stand in signoff/pending.
