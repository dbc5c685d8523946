Design review
=============

Before design, concrete cases were worked through the plan by hand, with only
the requirements and the plan to go on. A second reading of the plan and the
specification added R11 and R12. The
table keeps each finding that held, its fix, and the test or run that covers
it now. Every run named here is a bench of ``signoff/strathmix.toml``
unless it says otherwise. The analog benches run on the whole extracted
strathmix_analog (core, bias bank, level shifters and IF clamp, all drawn),
with the passives and the kit's buffers as schematics, and the seq bench
runs the sequencer's RTL inside the model.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - en falls and clk stops in the same cycle. A plain two-flop
       synchroniser never sees en low, so the bias stays on at about 37 mW.
     - serious
     - en low clears the synchroniser, the counter and the outputs
       asynchronously. Only the rising edge waits for the clock.
     - pd bench, which reaches power-down from the enabled state with clk
       stopped in the cycle that en falls, at 85 C at every corner
       (pd_current). The wake bench does the same before it wakes. The seq
       bench (seq_bench) stops clk high or low in the cycle that en falls,
       after each of clk edges 3 to 11 of a wake, and requires power-down
       1 ps after en falls and with no clock edge for 5 cycles after.
   * - DR2
     - With 2 units a side the RF pair's re outweighs 1/gm at the 2LO peak,
       and the chain came to about -5 to -1 dB.
     - serious
     - RF pair 8 units a side, push-push 8 (the plan had 6, see DR9),
       followers 8. The budget counts re, ikf and the input step-up.
     - conv bench at tt (gain_60_typ), and the stages bench for the gain of
       each stage (see the design notes).
   * - DR3
     - A PMOS mirror output whose gate is pulled to ground in power-down
       sources milliamperes into its grounded line.
     - serious
     - Every line goes to its own off rail: PMOS gates to avdd, NMOS and
       npn lines to ground, PMOS outputs cut by series switches.
     - pd bench at 85 C at every corner (pd_current). It prints the avdd,
       iref and dvdd currents apart and the current of each power-down
       switch and pull-down of the bias bank (switch_*_a).
   * - DR4
     - With the LO off, an undegenerated follower tail sees 1.8 V at
       fast_hot against vce_max 1.6 V.
     - serious
     - About 0.3 V of rsil degeneration in each tail (0.32 V at 0.8 mA a
       unit), and vb_rf near 0.8 of avdd.
     - vce bench with the LO off at 2.625 V, -40 C and 85 C, at every corner
       (vce_lo_off, a project row). It prints the largest VCE of the RF pair,
       push-push pair, followers and tails.
   * - DR5
     - An NMOS clamp is off in power-down, where the outputs sit near
       avdd, and weak when enabled.
     - serious
     - hv transmission gate with its own gate drivers, sized at slow_cold
       over 1.15 to 2.35 V of common mode (under 50 ohm).
     - wake bench prints the largest differential output while clamped
       (if_clamped_v) and the step at release over mismatch samples
       (clamp_hold_share, see R15), pd bench the output state (if_p_pd,
       if_diff_pd).
   * - DR6
     - Benches that start in power-down put every HBT at zero current,
       where VBIC self-heating stalls and ngspice falls back to a transient
       operating point.
     - serious
     - pd and wake start enabled and reach power-down by transient. pd holds
       the sequencer's flops enabled while the operating point is found, and
       wake's d_cosim model starts enabled.
     - pd and wake benches, whose post script op_check.py fails the run on
       ngspice's transient fallback.
   * - DR7
     - ready and the clamp release on the same edge leave ready high while
       the outputs are still shorted.
     - minor
     - Clamp released at count 6, ready at count 7.
     - wake bench prints clamp_lead_ns, the clamp release to ready on
       transistors (9.9 ns at tt). The seq bench (seq_bench) requires on
       every wake that the clamp is released exactly one clk period before
       ready and that en to ready is at most 9 periods plus 0.5 ns. The
       planted fault ``tests/faults/ready_with_release.patch`` puts ready on
       the release edge, and a design-time run of the seq bench on a patched
       copy gave 625 failures.
   * - DR8
     - 2LO leakage near -41 dBm at slow_cold, 1 dB from the limit.
     - minor
     - 8 units a side, shunt-inductor midpoint and balun centre tap on the
       decoupled vb_rf, and (found here) coupled shunt-inductor halves and a
       short tuning line.
     - leak bench, 10 samples at every corner (lo2_leakage), with the
       common-mode base current (icm_2lo_a).
   * - DR9
     - Class-B peaks near ikf with 4 push-push units.
     - minor
     - Push-push 8 units a side, RF pair 8, at most 1.5 mA peak a unit.
     - lodrive bench prints the largest unit peak (unit_peak_ma) at every
       corner, held under 1.5 mA with the LO at +2 dBm (unit_peak_lo_strong,
       a project row). ``make crossings`` adds the fast, cold and high case
       and the passives moved. With every passive 10 % high the peak is
       1.70 mA at fast_hot and +2 dBm, listed in signoff/pending.
   * - DR10
     - CI time does not close at 0.3 ps steps and 25 ns of settling.
     - minor
     - 0.5 ps steps, 6 ns of settling, reltol 1e-3 on the RF benches. In a
       design-time run outside the project benches, 10 ns of settling moved
       the gain by 0.07 dB.
     - Each bench's CPU time is in the design notes.
   * - R11
     - en is low and clk keeps running at 100 MHz, as the port table
       allows. The sequencer's clock tree switches about 100 fF, some
       13 uA from dvdd, and a bench with clk stopped cannot see it.
     - serious
     - The sequencer's clock is gated by en in a kit latch-based gate
       (sg13g2_lgcp_1). The pd figure includes dvdd with clk running.
     - pd bench, on the sequencer's gate netlist as kit transistors, takes
       the larger of the clk-stopped and clk-running windows (ipd_ua).
   * - R12
     - At 2.625 V and -40 C with the LO off, the RF collectors sit near
       avdd and a low vb_rf puts the RF pair above 1.6 V.
     - serious
     - vb_rf is a divider near 0.8 of avdd, 2.09 V at 2.625 V.
     - vce bench at 2.625 V and -40 C at every corner (vce_lo_off).

Review of the first whole circuit
---------------------------------

The first whole circuit was read as netlists and benches, its sign-off was
rerun on a clean clone, and single runs were made outside the project's
benches at crossings of the ranges, with the LO 3 dB either way, with larger
RF inputs and with other draws of mismatch. These findings came out of it.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R13
     - The gain hangs on the LO power, worst when hot. At slow_hot the
       60 GHz gain was 6.3 dB with a 0 dBm LO and about 1 dB with the LO
       3 dB weaker, because the push-push pair sat on the exponential part
       of its transfer.
     - serious
     - Push-push pair of 12 units a side, each over its own rhigh emitter
       resistor (about 170 ohm at tt), with the VBE-mirror reference unit
       over the same, and LO balun halves of 88 pH for the larger swing.
       rhigh's resistance falls with temperature, which takes back most of
       the change of VT between -40 and 85 C. rsil resistors were tried
       first and failed (see the design failures).
     - lodrive bench, project rows gain_60_lo_weak (LO at -2 dBm, at least
       4 dB at every corner) and unit_peak_lo_strong (LO at +2 dBm, at most
       1.5 mA at every corner).
   * - R14
     - At ff, 2.625 V and -40 C a push-push unit peaked at 1.9 mA with a
       0 dBm LO, against the 1.5 mA rule, and no bench printed it.
     - serious
     - The emitter degeneration of R13 bounds the peak.
     - ``make crossings`` runs the lodrive bench at ff, 2.625 V and -40 C
       with 0 and +2 dBm of LO and prints the unit peak, and
       unit_peak_lo_strong holds +2 dBm at the four corners.
   * - R15
     - With no mismatch the outputs are symmetric, so the wake bench read
       2 uV while clamped and could not see the clamp work. The clamp cuts a
       differential by only a quarter against the followers' 10 ohm outputs.
     - minor
     - The clamp's job is stated in the design notes: it ties the outputs in
       power-down and holds back a quarter to a half of the differential
       during the wake-up. At release the next stage sees one step, that
       share of the settled offset and never more than the offset itself,
       settled to within about 5 % by ready. The clamp keeps its size, since
       a larger one moves more of the offset into the release step and
       loads the IF response.
     - wake bench over 3 mismatch samples at every corner, project row
       clamp_hold_share (the share of the settled offset held back until
       release, at least 0.1), with the step (if_step_mv) and its rest at
       ready (if_ready_error_pct) printed. The slow_cold case with 10
       samples, clamped against released (``--at clamp_released=1``), is in
       the design notes.
   * - R16
     - The leak bench held the LO at 29.5 GHz, and the band edge at
       31.5 GHz was 4 dB worse at slow_cold.
     - minor
     - None needed. The leak deck takes the LO frequency as a parameter.
     - Project rows lo2_leakage_28 and lo2_leakage_31p5 (leak_28 and
       leak_31p5 benches), 10 samples at slow_cold, at most -40 dBm.
   * - R17
     - The return loss at rf_in is not measured, and was -9 to -20 dB over
       the runs, worst when cold.
     - minor
     - None in the circuit.
     - The datasheet's curve of RF input return loss over 57 to 64 GHz with
       the LO on, at every corner (gain bench, extracted core, ``make
       curves``). It gave 7.2 dB at 64 GHz (slow_hot) to 11.7 dB at 57 GHz
       (fast_hot), so the top of the band reflects more than the runs of the
       first circuit showed. No row holds it, since the specification has
       none for the match.

Review of the layout plan
-------------------------

The layout plan was read against the specification and the landed circuit,
by reading and hand calculation, before the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The first placement order (A B B A A B B A over B A A B B A A B)
       reads the same from either end, so the mirror about the centre line
       maps A onto A and one side's base straps flank e_rf and c_lo. About
       3 fF of coupling difference between the sides would bring the worst
       2LO sample to the limit.
     - serious
     - Each pair is drawn A A B B ... over B B A A ..., and each half is the
       mirror image of the other with p and n exchanged. The base nets
       change tracks in one short twist on the centre line.
     - coupling bench of ``signoff/core.toml`` on the extracted netlist,
       project row base_coupling (largest p-n difference of the capacitance
       from e_rf or c_lo to a base net, at most 0.5 fF), and the 2LO leakage
       rows on the extracted core.
   * - L2
     - A quiescent current law against temperature cannot hold both cold
       ends of R13: ss with a -2 dBm LO needs about 20 uA a unit, ff at
       2.625 V with a +2 dBm LO at most about 5 uA.
     - serious
     - No temperature law. The push-push units are degenerated by rhigh
       resistors (see R13), and the quiescent current stays 50 uA a unit.
     - gain_60_lo_weak and unit_peak_lo_strong at every corner, and the
       lodrive runs of ``make crossings``.
   * - L3
     - A row-end dummy with only base and emitter on gnd leaves its
       collector floating or on c_lo, and netgen drops only dummies with
       every terminal shorted. A straight e_rf strap over the end cells
       would short e_rf to gnd. The rppd on vb_lo was missing from the
       device list.
     - minor
     - Every terminal of a dummy on gnd, straps end at the outermost active
       unit, and the rppd is drawn with its PCell.
     - LVS of the drawn core in ``signoff/core.toml``.

Review of the signed-off macro
------------------------------

The signed-off macro (core drawn, other blocks as schematics) was read as
netlists, layout and benches, its sign-off was rerun on a clean clone, and
single runs were made on the extracted core outside the project's benches:
the LO from -4 to +4 dBm at three corners, crossings of the ranges, larger
RF inputs, the band edges with a weak LO and 40 more leakage samples under
other seeds. These findings came out of it.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R18
     - The whole sign-off cost about 250 core-minutes of simulation, so it
       would not finish inside CI's 120 minutes on two cores, and a second
       version would add as much again.
     - serious
     - A budget of 130 core-minutes for every configuration of this macro
       together (see the README). KLU in every transient deck (not in
       .noise), the core's own row on one 60 GHz transient (gain60 deck),
       the RF decks' settling as a parameter (settle_ns, 2 ns, 1 ns for the
       leak deck) read over the last window, each shortened bench proved
       once against the long one at its worst corner (design notes, "Cost
       of proof").
     - ``/usr/bin/time`` around ``.ci/run`` on a clean clone: 253.4
       core-minutes before, 125.2 core-minutes in the sign-off run of
       95fffc0 with every block drawn and four more configurations (129.3
       in a later run with the same figures), each bench's CPU time in the
       README.
   * - R19
     - The model returned its 0 dBm gain at any LO power. At slow_hot the
       macro gave 7.6 dB with a 0 dBm LO and 5.6 dB at -2 dBm, so a chip
       simulation with a weak LO read high.
     - serious
     - The model's conversion gain follows the LO power as G + a P + b P^2
       in dBm, with G, a and b fitted at each corner from a core-stage run
       on the extracted block with the LO stepped through -2, 0 and
       +2 dBm.
     - model bench at every corner, project row model_gain_lo_weak (model
       minus transistors at 60 GHz with the LO at -2 dBm, within 1 dB),
       -0.24 dB at worst (slow_cold) in the sign-off run of 95fffc0.
   * - R20
     - The model's 57 and 64 GHz gains came from a front end fitted with the
       LO at 29.5 GHz, and missed the transistors by +0.6 and -0.7 dB at tt.
     - minor
     - The band edges are fitted with the LO at 28 and 31.5 GHz.
     - ``make model-band`` (model_band bench at every corner, not in CI),
       whose errors at 57 and 64 GHz are in the design notes.
   * - R21
     - The 2LO margin rests on one draw of mismatch. Three seeds at fast_hot
       gave worst samples of -42.5, -44.8 and -46.4 dBm, because the
       single-balanced stage turns its common-mode 2LO base current into
       leakage through mismatch.
     - minor
     - The double-balanced version, which cancels that current on each RF
       node (see DB1).
     - Covered by the next version's configuration, not by this one. The
       single-balanced rows stay at the specification's -40 dBm over 10
       samples at every corner.
   * - R22
     - No document stated the LO power over which the rows hold. Outside
       -2 to +2 dBm the gain fell to 3.1 dB at -4 dBm (slow_hot) and the
       unit peak rose to about 1.75 mA at +3 dBm (fast_hot).
     - minor
     - The datasheet's operating conditions give the LO range with the
       gain, unit peak and return loss at its ends.
     - ``make curves`` sweeps the LO from -6 to +4 dBm at every corner and
       plots the return loss beside the gain (``doc/curve_gain_lo.png``).
   * - R23
     - Icarus Verilog 13 refused the model's unpacked struct, so a team
       simulating in Icarus could not use the model.
     - minor
     - Each tone's amplitude and frequency are separate real ports.
     - model_simulators bench in CI, which builds the model's testbench in
       Icarus and in Verilator and runs it at three LO powers, project row
       model_simulators (within 0.01 dB of the model's equations).
   * - R24
     - The IF outputs carry RF feedthrough and 2LO beside the IF, and
       nothing printed them.
     - minor
     - The conv bench prints the IF, the RF tone's feedthrough and 2LO
       differential and 2LO in common mode, as peak volts from the
       acceptance stimulus.
     - conv bench at every corner (ifout_if_v, ifout_rf_v, ifout_2lo_diff_v,
       ifout_2lo_cm_v), tabulated in the datasheet from the sign-off run.

Review of the hard-macro and double-balanced plan
-------------------------------------------------

The plan for the hard blocks, the cost of proof and the double-balanced
version was read with the built macro's netlists and records, by reading and
hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - HM1
     - RF pins and vb_rf's decoupling far from the RF pair. Two 100 um
       straps would add 40 to 80 pH of common-mode inductance at the bases,
       and a long vb_rf strap tens of ohms at 59 GHz. Extraction gives
       capacitance only, so no run would see it.
     - serious
     - rf_p and rf_n leave the RF pair straight to the west and east edges,
       vb_rf's 1.5 pF is two MIM halves beside the RF pins, and lo_p and
       lo_n leave the push-push pair to the same edges. Each pin strap's
       inductance is estimated at 0.6 pH/um and sits in the decks
       (``passives/strap.sp``).
     - leak and lodrive rows of ``signoff/strathmix.toml`` on the whole
       extracted block with the straps in the decks. The strap lengths are
       in the design notes.
   * - HM2
     - The tuning line had no pins. Straps from the core's centre line out
       to a lumped line would add 50 to 100 pH to its 10 pH.
     - serious
     - e_rf and c_lo stay adjacent pins on the core's centre line, inside
       the block, and the lumped 10 pH line joins them. A drawn strap
       between them cannot be extracted as a line (the 'tool:' item
       tuning_line_strap in ``signoff/pending``).
     - leak rows on the whole extracted block.
   * - HM3
     - Only the gain row saw the wiring between blocks. 10 fF more on lo_p
       had raised the +2 dBm unit peak at fast_hot from 1.39 to 1.54 mA on
       the core alone.
     - serious
     - ``signoff/strathmix.toml`` lists strathmix_analog with its layout,
       so every row runs on the whole extracted block.
       The LO pin straps took the +2 dBm unit peak at fast_hot to 1.60 mA
       on the block, and a 173 ohm rhigh damper across lo_p and lo_n with
       a retuned LO balun brought it to 1.22 mA (1.25 mA with the passives
       10 % high).
     - every row of ``signoff/strathmix.toml``, unit_peak_lo_strong among
       them.
   * - CP1
     - KLU alone left the budget about 30 core-minutes over, before any new
       row, and shortening the 2LO runs too far would read inside a unit's
       4.9 ns thermal time constant.
     - serious
     - Each bench is budgeted from its measured CPU time, each shortened
       bench is proved at its worst corner against the long one, and an
       overrun that three recorded attempts cannot close is listed with its
       figures.
     - CPU time of ``.ci/run`` and of each bench in the README, with the
       run that gave it, and the settling proofs in the design notes.
   * - DB1
     - The double-balanced stage cancels the mean 2LO and the common-mode
       current that mismatch turns into leakage, but not each unit's own
       random residue, so a -55 dBm row is out of reach.
     - serious
     - The version's own row is -45 dBm in every sample, beside the
       specification's -40 dBm, with the median printed for both versions.
     - Covered by the next version's configuration (its leak bench over 10
       samples at every corner), not by this one.
   * - HY1
     - A lumped branch-line hybrid with a Q of 10 loses about 2 dB of LO
       drive, not 1 dB (2.9 dB at 31.5 GHz with the passives 10 % high).
     - minor
     - The double-balanced version's LO baluns are tuned for the real loss.
     - Covered by the next version's lodrive rows and its crossings, not by
       this one.

Review of the hard blocks
-------------------------

The landed hard blocks were rerun on a clean clone, the whole extracted
strathmix_analog was run at pairings outside the sign-off corners, and the
sequencer was run alone in Icarus with its pins set by declaration
initialisers. The rows below are the findings that this version mends.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R26
     - Two layout builds at once raced on the PCell library's fixed
       temporary files and one died.
     - serious
     - Every layout script gets its own TMPDIR under build/tmp.
     - ``tests/test_layout_builds.py``, and ``.ci/run`` on a clean clone.
   * - R27
     - Slow HBTs with low-value resistors, 85 C: 2.62 dB at 64 GHz.
     - serious
     - Fifth corner slow_hot_low_r. RF balun matched to the pumped bases,
       rsil LO damper, LO balun retuned.
     - Every row at five corners, and ``make crossings``.
   * - R28
     - Declaration initialisers alone left ready unknown through the first
       wake in Icarus, where the datasheet said "as on silicon".
     - minor
     - Datasheet and model header: no initialiser on en or rst_n, and one
       assigned low before the first wake.
     - wake_seq in Icarus, with and without initialisers.
