# strathmix

strathmix is a 60 GHz subharmonic down-conversion mixer, built as a hard
macro on IHP SG13G2 for a short-range radio receiver. It converts an RF input
between 57 and 64 GHz to a 1 GHz IF with the LO at half the RF frequency,
and it has a power-down state and a counted wake-up for the radio's
duty-cycling controller.

The mixing stage is a bottom-LO Gilbert cell. An npn13G2 push-push pair with
tied collectors is biased near class B by a VBE mirror. Each of its units
has its own rhigh emitter resistor, which makes the pulse current follow the
LO swing nearly linearly over temperature. Driven by the differential LO, the
pair rectifies the LO into a current rich in 2LO, which flows through a short
tuning line into the common emitters of the RF pair. The RF pair's
transconductance is switched at 2LO, so it mixes RF down to RF - 2LO. The IF
is taken across 150 ohm rsil loads and buffered by emitter followers into a
50 ohm differential load.

```
 rf_in ─[balun_rf]─┬─[lshunt, centre tap on vb_rf]      lo_in ─[balun_lo]─ centre tap on vb_lo
                   │                                            │
          ┌────────┴───────────────────── core (drawn) ─────────┴───────────────┐
          │  RF pair (8+8 units) ─ e_rf ═[tline]═ c_lo ─ push-push (12+12 units) │
          │  150 ohm rsil loads ─ emitter followers (8+8) ─ degenerated tails    │
          └───────────────────────────────┬─────────────────────────────────────┘
                                    if_p, if_n ─[if_clamp]─ 50 ohm (next stage)
 iref ─[bias: hv mirror bank, power-down switches]─ i_lo, i_ef, vb_rf
 en, clk, rst_n ─[wake_seq, 1.2 V]─ bias_en, clamp ─[sg13g2_buf_2]─[level_shifter]─ avdd level
```

The macro is handed over as two hard blocks. strathmix_analog holds the
core, the bias bank, both level shifters and the IF clamp, each drawn by
its own script in `layout/` and placed by reference in the block by
`layout/macro.py`, which writes the block's GDS and, through Magic, its LEF.
The sequencer wake_seq is routed by the stock OpenROAD flow (`make
wake-views` writes its GDS and LEF). The baluns, the shunt inductor and the
tuning line are lumped models with a Q of 10 outside both blocks, and the
straps from the block's RF and LO pins to the pairs are estimated as series
inductors (`passives/strap.sp`), since extraction gives capacitance only.

The RF and LO pins leave the core straight to the west and east edges, p
to the west and n to the east, with vb_rf's decoupling split into two MIMs
beside the RF pins. The bias bank, the shifters and the clamp sit in two
rows above the core, and bias_en, clamp, dvdd, iref, avdd and gnd are
pinned on the north edge, which faces wake_seq. e_rf and c_lo stay the
core's own pins on its centre line, for the tuning line. Two rsil in
series, 139 ohm at tt, damp lo_p against lo_n beside the LO pins, so that
the LO swing and the push-push peak current hardly follow the LO straps
and the passives' tolerance. rsil's resistance rises with temperature, so
the damper takes least of the LO when hot, where slow HBTs need the most.

The kit's resistors, MIM capacitors and HBTs have corners of their own. The
gain follows the rsil loads, so besides the usual corners the macro is
signed off at slow_hot_low_r: slow HBTs with the resistors at their
low-value end, hot and at low supply, which is the low end of the gain.

![Layout of strathmix_analog](doc/strathmix_analog_layout.png)

## Results

Every figure below comes from the whole sign-off, `make test` run as
`.ci/run` on a clean clone of d0e0cb7 with an empty HOME (the sign-off run
of d0e0cb7). All six configurations ended in SIGNOFF PASS. Every analog row
of `signoff/strathmix.toml` runs on the whole strathmix_analog as drawn and
extracted (capacitance only), with the lumped passives, the pin straps'
estimated inductance and the kit's buffers from their schematics.
signoff's table marks these rows "met on the schematic", because the
passives have no layout by design (the 'tool:' item extracted_status in
`signoff/pending`). The model rows come from the real-number model, fitted
at each corner by the model bench, and the sequencer rows from its RTL and
its routed gates. The worst value over the five corners is given, and the
leakage over 10 mismatch samples at each corner.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Conversion gain at 60 GHz, typical | at least 7 dB | 10.00 dB | tt |
| Conversion gain at 60 GHz | at least 4 dB | 6.95 dB | slow_hot_low_r |
| Conversion gain at 57 GHz | at least 3 dB | 6.92 dB | slow_hot_low_r |
| Conversion gain at 64 GHz | at least 3 dB | 6.59 dB | slow_hot_low_r |
| IF response, 4 GHz against 0.5 GHz | within 3 dB | 1.46 dB | slow_hot |
| 2LO at the RF port, 0 dBm LO at 29.5 GHz | at most -40 dBm | -43.5 dBm | fast_hot, sample 1 |
| DC power when enabled | at most 48 mW | 39.6 mW | tt |
| Power-down current at 85 C, iref included | at most 5 uA | 1.73 uA | fast_hot |
| Enable edge to ready, LO and RF off | at most 100 ns | 90.2 ns | slow_hot |
| Branch current error at ready | at most 2 % | 0.0072 % | fast_hot |
| Conversion gain at 60 GHz, drawn core (core.toml) | at least 4 dB | 7.52 dB | slow_hot_low_r |
| Model gain against transistors, 60 GHz | within 1 dB | -0.10 dB | slow_hot |
| Input 1 dB compression, from the model (stretch) | at least -20 dBm | -17.1 dBm | fast_hot |
| Sequencer self-checking bench, failed checks | none | 0 | Verilator |
| Sequencer reset test, unknown outputs | none | 0 | Icarus |
| Sequencer routed with the stock flow, violations | none | 0 | OpenROAD |
| Worst setup slack, slow and fast, 5 % derate | at least 0 | 6.99 ns | slow |
| Worst hold slack, slow and fast, 5 % derate | at least 0 | 0.103 ns | fast |

The project adds rows of its own, held in the same run:

| Project row | Limit | Worst | Where |
|---|---|---|---|
| Conversion gain at 60 GHz, LO at -2 dBm | at least 4 dB | 5.08 dB | slow_hot_low_r |
| Largest HBT unit peak current, LO at +2 dBm | at most 1.5 mA | 1.36 mA | fast_hot |
| 2LO at the RF port, LO at 28 GHz (slow_cold, 10 samples) | at most -40 dBm | -47.9 dBm | sample 1 |
| 2LO at the RF port, LO at 31.5 GHz (slow_cold, 10 samples) | at most -40 dBm | -46.7 dBm | sample 7 |
| Largest VCE, LO off, 2.625 V, -40 and 85 C | at most 1.6 V | 1.46 V | slow_hot_low_r, 85 C |
| Share of the IF offset that the clamp holds back (3 samples a corner) | at least 0.1 | 0.239 | slow_cold |
| Model gain less transistors, 60 GHz, LO at -2 dBm | within 1 dB | -0.12 dB | fast_hot |
| Model testbench in Icarus and Verilator, less the model's equations | within 0.01 dB | -0.0029 dB | both |
| Base coupling difference, p against n (core.toml) | at most 0.5 fF | 0.051 fF | extracted |
| Conversion gain at 60 GHz, whole block (strathmix_analog.toml) | at least 4 dB | 6.95 dB | slow_hot_low_r |
| vb_rf at 2.375 V with 40 uA of base current (bias.toml) | at least 1.85 V | 1.854 V | slow_hot_low_r |
| vb_rf at 2.625 V with no base current (bias.toml) | at most 2.10 V | 2.095 V | tt |
| Level shifter, in to out (level_shifter.toml) | at most 3 ns | 1.93 ns | slow_hot |
| IF clamp on-resistance, 1.15 to 2.35 V (if_clamp.toml) | at most 50 ohm | 48.8 ohm | slow_cold |

The drawn blocks, from the same run (area_um2 and wiring_fF of each
configuration's extraction):

| Block | Size | Area | Wiring capacitance |
|---|---|---|---|
| strathmix_analog | 117.62 x 274.39 um | 32,274 um2 | 1,248 fF |
| core | 97.62 x 196.88 um | 19,219 um2 | 641 fF |
| bias | 40.38 x 36.19 um | 1,461 um2 | 135 fF |
| level_shifter (two placed) | 13.18 x 32.72 um | 431 um2 | 45 fF |
| if_clamp | 50.32 x 26.12 um | 1,314 um2 | 195 fF |
| wake_seq (stock flow, its own report) | 100 x 100 um | 34 cells, 620.5 um2 of cells | |

The routed sequencer leaks 38.1 nW at the slow corner (1.08 V, 125 C) and
26.3 nW at the fast one, from the flow's power report.

With the acceptance stimulus (-30 dBm at 60 GHz, 0 dBm LO), the conv bench
of the same run prints what the IF pair carries besides the IF, as peak
volts. The 2LO sits mostly in common mode, so a next stage needs common-mode
rejection at 59 GHz.

| Corner | IF, 1 GHz, differential | RF feedthrough, 60 GHz, differential | 2LO, 59 GHz, differential | 2LO, 59 GHz, common mode |
|---|---|---|---|---|
| tt | 31.6 mV | 7.75 mV | 0.30 mV | 33.3 mV |
| slow_cold | 24.6 mV | 7.84 mV | 0.20 mV | 25.6 mV |
| slow_hot | 28.2 mV | 4.27 mV | 0.20 mV | 20.8 mV |
| fast_hot | 37.3 mV | 7.63 mV | 0.44 mV | 44.3 mV |
| slow_hot_low_r | 22.3 mV | 4.27 mV | 0.24 mV | 22.9 mV |

The datasheet (`doc/datasheet.rst`) carries every row in its electrical
table with its worst, typical and best figure, which `make datasheet-table`
generated from the `values.csv` files of the same run. The full tables, with
every corner, are written to `build/signoff/NAME/spec/table.md` by each run.
`doc/design_notes.rst` holds the figures of each stage against the budget,
the hard blocks, the cost of proof, the range crossings and the long
mismatch runs.

## Cost of proof

The sign-off run of d0e0cb7, every configuration at the five corners,
took 4,004 s of user and 71 s of system time, 67.9 core-minutes, and
11.2 minutes on 8 cores, measured with `/usr/bin/time -f '%U %S'` around
`.ci/run` on a clean clone with nothing else running. The same tree run
beside two other jobs of two cores each took 76.0 core-minutes (the run of
f56a894, which differs only in the model bench's power-down deck), so the
figure spreads with the machine's load. A later clean-clone run of
0040fe7, whose Makefile writes the same layout commands through one
function, gave the same figures in every row in 3,771 s of user and 65 s
of system time, 63.9 core-minutes (10.6 minutes), alone on the machine.

The budget for this macro is 110 core-minutes at five corners, set from the
runs below on the machine that made them. The machine of the run of d0e0cb7
is faster: the conv bench at tt took 77 s of CPU there against the 228 s a
run in the table below, so its core-minutes cannot be set against the
budget, and the run was not repeated on the earlier machine. Scaling the
table's runs by five corners against four gives about 155 core-minutes
there. The RF benches are not yet folded into one deck a corner, which is
the lever for the budget.

The table below is the CPU time of each bench in the sign-off run of
95fffc0, at four corners and on the earlier circuit, taken by a wrapper
around ngspice on PATH, outside the project, which logged the user and
system time of every ngspice process with its run folder. That run took
7,427 s of user and 84 s of system time, 125.2 core-minutes (21.1 minutes
on 8 cores). The rest, 467 s, was Python, the builds, DRC, LVS, extraction
and the flow. The wrapper was not used in the run of d0e0cb7.

| Configuration | Bench | Runs | CPU | Per run |
|---|---|---|---|---|
| strathmix | model (core stage, chain, leak, power-down, network and source runs) | 48 | 2,134 s | 44 s |
| strathmix | conv | 4 | 913 s | 228 s |
| strathmix | leak | 40 | 904 s | 23 s |
| strathmix | leak_28, leak_31p5 | 20 | 460 s | 23 s |
| strathmix | lodrive | 8 | 561 s | 70 s |
| strathmix | wake | 16 | 530 s | 33 s |
| strathmix | ifbw | 4 | 351 s | 88 s |
| strathmix | pd | 4 | 301 s | 75 s |
| strathmix | power | 1 | 81 s | 81 s |
| strathmix | vce | 8 | 36 s | 4 s |
| strathmix | faults: pd (iref_switch_on), vce (divider_top_long) | 12 | 282 s | |
| strathmix_analog | gain60 | 4 | 298 s | 74 s |
| core | conv (gain60 deck) | 4 | 160 s | 40 s |
| level_shifter | shift_delay | 4 | 21 s | 5 s |
| bias | vb_rf | 8 | 6 s | 1 s |
| if_clamp | clamp_ron | 4 | 5 s | 1 s |
| all | every ngspice run | 189 | 7,043 s | |

## Getting started

The sign-off tool `signoff` is needed, together with ngspice, Verilator,
Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, KLayout with its Python module, Magic, Netgen and the IHP
SG13G2 kit under `$PDK_ROOT`. `signoff` runs every bench at every corner
and judges each figure against the specification's limits, which are
copied unchanged into `signoff/strathmix.limits.toml` and
`signoff/core.limits.toml`. For each drawn block it also runs the kit's
DRC, LVS and extraction, and for strathmix_analog the check of its LEF. Its
last line is the verdict, and only SIGNOFF PASS is signed off. There are six
configurations: `strathmix.toml` (the macro, every row on the whole
extracted strathmix_analog), `core.toml`, `strathmix_analog.toml`,
`bias.toml`, `level_shifter.toml` and `if_clamp.toml`. The project's own
open items are listed in `signoff/pending`.

Each of these commands does all of its own set-up (Python packages, the
Verilator builds of the d_cosim wrapper, the model's testbench and the
sequencer's testbench, the Icarus build of the model's testbench, the gate
netlist of the sequencer, and the GDS of every drawn block with the LEF of
strathmix_analog):

```
make mixer       # the whole mixer at tt, printing the gain at 57, 60 and 64 GHz
make test        # what CI runs: the tests, then every configuration in signoff/
make crossings   # each block's shortest bench at the crossings of the ranges and the kit's corners, not in CI
make mismatch    # branch currents over 20 samples and 2LO leakage over 50, not in CI
make stages      # stage levels and balun loss for the design notes, not in CI
make picture     # doc/core_layout.png and doc/strathmix_analog_layout.png from the GDS
make flow        # the sequencer through the stock OpenROAD flow into build/flow
make wake-views  # the sequencer's final GDS and abstract LEF into build/gds and build/lef
make curves      # the datasheet's sweeps, their CSV files in doc/curves and the curves, not in CI
make noise       # the noise figure estimate at 60 GHz at each corner, not in CI
make model-band  # the model against the transistors at 57, 60 and 64 GHz at each corner, not in CI
make datasheet-table  # doc/electrical_table.rst from the values.csv of a whole make test
```

A whole `make test` took 11.2 minutes on 8 cores, run as `.ci/run` in a
clean clone with an empty HOME (commit d0e0cb7).

## Benches

Most benches are plain ngspice decks in `benches/`. model, model_band,
model_simulators, seq, reset, flow and coupling are commands that run their
own simulations or tools. The RF decks use 0.5 ps steps and KLU with the
options of `benches/solver.inc`, settle for settle_ns (a parameter, raised
with `--at settle_ns` to check it) and read whole common periods at the end
of the record. Every transient bench fails a run whose operating point came
from ngspice's transient fallback or whose nodeset names a missing node
(`benches/op_check.py`). The CPU time of CI is under "Cost of proof" above.

| Bench | What it runs |
|---|---|
| conv | whole macro, LO at 28, 29.5 and 31.5 GHz, gain at 57, 60 and 64 GHz, and the IF outputs' content at 60 GHz, three transients in one deck |
| gain60, core_gain60 | one 60 GHz transient, gain only, for the block's row (strathmix_analog.toml) and the core's row (core.toml), whose nodeset names the collectors in the core's own hierarchy |
| lodrive | one 60 GHz transient with the LO at -2 and at +2 dBm, gain and unit peaks |
| ifbw | LO at 29.5 GHz, RF tones at 59.5 and 63 GHz together, gain at 0.5 and 4 GHz IF |
| leak, leak_28, leak_31p5 | LO only, 2LO into the 50 ohm RF termination, 10 mismatch samples, LO at 29.5, 28 and 31.5 GHz |
| power | acceptance stimulus, average of avdd, dvdd and the iref pin |
| pd | enabled, en low with clk stopped, then clk running, at 85 C, sequencer as kit transistors |
| wake | power-down by transient, wake through d_cosim and Verilator, every branch at ready, the clamp's share and step over 3 mismatch samples |
| vce | LO off at 2.625 V, -40 C and 85 C, largest VCE |
| vb_rf, shift_delay, clamp_ron | the bias bank's vb_rf with and without base current, the level shifter's delay into the bias bank's switch gates, the clamp's on-resistance over its common-mode range, each on its own extracted leaf |
| coupling | capacitance from e_rf and c_lo to each base net, read from the extracted core (`layout/coupling.py`) |
| model | the RF input network by .ac at 57, 60 and 64 GHz, the core stage with the LO stepped through -2, 0 and +2 dBm and at 57 and 64 GHz with the LO at 28 and 31.5 GHz, LO-only and power-down runs, the fit, the model in Verilator, and the whole chain at 60 GHz with the LO at 0 and -2 dBm (`benches/model.py`) |
| model_band | the model bench with the whole chain and the model at 57 and 64 GHz as well, for `make model-band`, outside CI |
| model_simulators | the model's testbench built in Icarus and in Verilator, each run at three LO powers against the model's equations |
| seq, reset, flow | the sequencer's self-checking testbench around the model, its reset test in Icarus, and the stock OpenROAD flow with timing at the slow and fast Liberty corners |
| gain, noise | one transient at any LO frequency, IF, LO and RF power (gain, return loss and unit peak) for `make curves`, and .noise for `make noise`, outside CI |
| branches, stages, balun | bias branch currents for `make mismatch`, stage levels and balun loss for the design notes, outside CI |

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and
each must turn a passing row or check into a failing one. All five were
caught in the sign-off run above.

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/divider_top_long.patch` | the vb_rf divider's top leg drawn at twice its length in `layout/bias.py`, so vb_rf sits a third of a volt low and the RF pair's VCE passes 1.6 V | vce_lo_off (strathmix.toml) |
| `tests/faults/iref_switch_on.patch` | the iref switch's gate drawn to avdd in `layout/bias.py`, so the reference keeps flowing in power-down, about 100 uA | pd_current (strathmix.toml) |
| `tests/faults/mirror_finger_drain.patch` | a PMOS mirror unit of i_lo strapped to i_ef's drain in `layout/bias.py` | LVS (bias.toml) |
| `tests/faults/ready_with_release.patch` | ready decoded from the release count, on the clamp's release edge | seq_bench (strathmix.toml) |
| `tests/faults/rf_riser_track.patch` | the RF pair's lower-row base risers ignore the track twist, so two pairs land on the other base net | LVS (core.toml) |

## Files

| Path | Contents |
|---|---|
| `cells/` | core, bias, level_shifter, if_clamp, the drawn block strathmix_analog and the analog top strathmix with the lumped passives, one subcircuit a file |
| `layout/` | the layout scripts of the core, the bias bank, the level shifter, the IF clamp and strathmix_analog, their shared drawing helpers, the block's LEF script, the base coupling reader and the layout picture script |
| `passives/` | lumped balun, shunt inductor and tuning line, Q of 10, and the pin straps' series inductance |
| `rtl/` | wake_seq, its d_cosim wrapper, and the converter of its gate netlist to SPICE |
| `model/` | the real-number model of the macro, its tone type and the model bench's driver testbench |
| `flow/` | the sequencer's stock OpenROAD flow: configuration, constraints, corner script and report reader |
| `benches/` | the ngspice testbenches and the measurement scripts they call |
| `tests/` | tests of the measurement and fitting scripts, their inputs in `tests/cases/`, the sequencer's testbench and reset test in `tests/logic/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design notes, design review table and design failures, the datasheet's curves and the scripts that make its table and curves |
| `doc/curves/` | the datasheet sweeps' figures as CSV files, each naming the run that made it |
