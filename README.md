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
core's own pins on its centre line, for the tuning line.

![Layout of strathmix_analog](doc/strathmix_analog_layout.png)

## Results

Every figure below comes from the whole sign-off, `make test` run as
`.ci/run` on a clean clone of b00c3ff (the sign-off run of b00c3ff). The
commit after it changed only documents and the list of open items, and
`.ci/run` on a clean clone of that commit (9c1455b) gave the same figures
in 20.3 minutes. The core is simulated from its extracted
layout (capacitance only), and every other analog block from its transistor
schematic. signoff's table marks these rows "met on the schematic", because
the blocks that stay schematic by design have no layout. Its run notes list
those blocks, and the core is not among them. The model rows come from the
real-number model, fitted at each corner by the model bench, and the
sequencer rows from its RTL and its routed gates. The worst value over the
four corners is given, and the leakage over 10 mismatch samples at each
corner. Both configurations ended in SIGNOFF PASS.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Conversion gain at 60 GHz, typical | at least 7 dB | 9.7 dB | tt |
| Conversion gain at 60 GHz | at least 4 dB | 7.6 dB | slow_cold |
| Conversion gain at 57 GHz | at least 3 dB | 7.4 dB | slow_cold |
| Conversion gain at 64 GHz | at least 3 dB | 7.6 dB | slow_hot |
| IF response, 4 GHz against 0.5 GHz | within 3 dB | 1.86 dB | slow_hot |
| 2LO at the RF port, 0 dBm LO at 29.5 GHz | at most -40 dBm | -42.5 dBm | fast_hot, sample 6 |
| DC power when enabled | at most 48 mW | 39.7 mW | tt |
| Power-down current at 85 C, iref included | at most 5 uA | 1.76 uA | fast_hot |
| Enable edge to ready, LO and RF off | at most 100 ns | 90.2 ns | slow_hot |
| Branch current error at ready | at most 2 % | 0.007 % | fast_hot |
| Conversion gain at 60 GHz, drawn core (core.toml) | at least 4 dB | 7.6 dB | slow_cold |
| Model gain against transistors, 60 GHz | within 1 dB | +0.016 dB | slow_hot |
| Input 1 dB compression, from the model (stretch) | at least -20 dBm | -17.8 dBm | fast_hot |
| Sequencer self-checking bench, failed checks | none | 0 | Verilator |
| Sequencer reset test, unknown outputs | none | 0 | Icarus |
| Sequencer routed with the stock flow, violations | none | 0 | OpenROAD |
| Worst setup slack, slow and fast, 5 % derate | at least 0 | 6.97 ns | slow |
| Worst hold slack, slow and fast, 5 % derate | at least 0 | 0.109 ns | fast |

The project adds rows of its own, held in the same run:

| Project row | Limit | Worst | Where |
|---|---|---|---|
| Conversion gain at 60 GHz, LO at -2 dBm | at least 4 dB | 5.6 dB | slow_hot |
| Largest HBT unit peak current, LO at +2 dBm | at most 1.5 mA | 1.43 mA | fast_hot |
| 2LO at the RF port, LO at 28 GHz (slow_cold, 10 samples) | at most -40 dBm | -46.9 dBm | sample 6 |
| 2LO at the RF port, LO at 31.5 GHz (slow_cold, 10 samples) | at most -40 dBm | -43.5 dBm | sample 6 |
| Largest VCE, LO off, 2.625 V, -40 and 85 C | at most 1.6 V | 1.41 V | fast_hot, -40 C |
| Share of the IF offset that the clamp holds back (3 samples a corner) | at least 0.1 | 0.24 | slow_cold |
| Base coupling difference, p against n (core.toml) | at most 0.5 fF | 0.051 fF | extracted |

The drawn core is 19,219 um2 (core.area_um2) with 641 fF of wiring
capacitance (core.wiring_fF), from the same run. The routed sequencer has
34 cells in 620.5 um2 and leaks 38.1 nW at the slow corner (1.08 V, 125 C)
and 26.3 nW at the fast one, from the flow's power report.

The datasheet (`doc/datasheet.rst`) carries every row in its electrical
table with its worst, typical and best figure, which `make datasheet-table`
generated from the `values.csv` files of the same run. The full tables, with every
corner, are written to `build/signoff/strathmix/spec/table.md` and
`build/signoff/core/spec/table.md` by each run. `doc/design_notes.rst` holds
the figures of each stage against the budget, the range crossings and the
long mismatch runs.

## Getting started

The sign-off tool `signoff` is needed, together with ngspice, Verilator,
Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, KLayout with its Python module, Magic, Netgen and the IHP
SG13G2 kit under `$PDK_ROOT`. `signoff` runs every bench at every corner and judges
each figure against the specification's limits, which are copied unchanged
into `signoff/strathmix.limits.toml` and `signoff/core.limits.toml`. For the
drawn core it also runs the kit's DRC, LVS and extraction. Its last line is
the verdict, and only SIGNOFF PASS is signed off. Today both
`signoff/core.toml` and `signoff/strathmix.toml` end in SIGNOFF PASS. The
project's own open items are listed in `signoff/pending`: a crossing of the
ranges that misses the unit peak rule, and a note on how signoff labels
rows whose core alone is extracted.

Each of these commands does all of its own set-up (Python packages, the
Verilator builds of the d_cosim wrapper, the model's testbench and the
sequencer's testbench, the Icarus build of the model's testbench, the gate netlist of the sequencer and the core's
GDS):

```
make mixer       # the whole mixer at tt, printing the gain at 57, 60 and 64 GHz
make test        # what CI runs: the tests, then every configuration in signoff/
make crossings   # each block's shortest bench at the crossings of the ranges, not in CI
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

A whole `make test` took 20.3 minutes on 8 cores, run as `.ci/run` in a
clean clone with an empty HOME (commit b00c3ff).

## Benches

Most benches are plain ngspice decks in `benches/`. model, seq, reset,
flow and coupling are commands that run their own simulations or tools. The
RF benches use 0.5 ps steps and measure over whole common periods after
6 ns of settling. The time is the wall time of one run on the extracted
core, read from the run folders of the sign-off run above, where eight
single-threaded runs shared 8 cores (the flow runs on two threads). The times of
gain and noise are CPU times from the `make curves` and `make noise` runs
that the design notes record.

| Bench | What it runs | Runs | Time, tt | Time, slowest corner |
|---|---|---|---|---|
| conv | whole macro, LO at 28, 29.5 and 31.5 GHz, gain at 57, 60 and 64 GHz, three transients in one deck | 4, and 4 more in core.toml | 194 s | 252 s at fast_hot |
| lodrive | one 60 GHz transient with the LO at -2 and at +2 dBm, gain and unit peaks | 8 | 54 to 58 s | 78 s at fast_hot |
| ifbw | LO at 29.5 GHz, RF tones at 59.5 and 63 GHz together, gain at 0.5 and 4 GHz IF | 4 | 62 s | 86 s at slow_cold |
| leak | LO only, 2LO into the 50 ohm RF termination, 10 mismatch samples | 40 | 50 to 53 s | 68 s at slow_cold |
| leak_28, leak_31p5 | the leak deck with the LO at 28 and 31.5 GHz, 10 samples at slow_cold | 20 | | 74 s |
| power | acceptance stimulus, average of avdd, dvdd and the iref pin | 1 | 68 s | tt only |
| pd | enabled, en low with clk stopped, then clk running, at 85 C, sequencer as kit transistors | 4 | 47 s | 47 s |
| wake | power-down by transient, wake through d_cosim and Verilator, every branch at ready, the clamp's share and step over 3 mismatch samples | 16 | 9 to 16 s | 16 s |
| vce | LO off at 2.625 V, -40 C and 85 C, largest VCE | 8 | 2 s | 2 s |
| coupling | capacitance from e_rf and c_lo to each base net, read from the extracted core (`layout/coupling.py`) | 1 | | |
| branches | bias branch currents with the LO off, for `make mismatch` | | | |
| stages, balun | stage levels and balun loss for the design notes | | | |
| model | the RF input network by .ac at 57, 60 and 64 GHz, the core stage from the network's source at 60 GHz with the LO at -2, 0 and +2 dBm and at 57 and 64 GHz with the LO at 28 and 31.5 GHz, LO-only and power-down runs, the fit, the model in Verilator, and the whole chain at 60 GHz with the LO at 0 and -2 dBm (`benches/model.py`) | 4 | | |
| model_band | the model bench with the whole chain and the model at 57 and 64 GHz as well, for `make model-band` | outside CI | | |
| model_simulators | the model's testbench built in Icarus and in Verilator, each run with the LO at -4, 0 and +8 dBm against the model's equations (`benches/model_simulators.py`) | 1 | under 5 s | no corner |
| seq | the sequencer's self-checking testbench around the model, 7,330 checks (`tests/logic/seq_tb.sv`) | 1 | 1 s | no corner |
| reset | the reset test of wake_seq in Icarus (`tests/logic/reset_tb.sv`) | 1 | under 1 s | no corner |
| flow | the stock OpenROAD flow on wake_seq, then timing at the slow and fast Liberty corners (`flow/run.sh`) | 1 | 65 s | no corner |
| gain | one 60 GHz-band transient at any LO frequency, IF, LO power and RF power, gain and RF return loss, for `make curves` | outside CI | 72 s | 89 s at fast_hot |
| noise | .noise of the RF path at the pumped pair's average current, for `make noise` | outside CI | 17 s | 25 s at fast_hot |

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
