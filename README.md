# strathmix

strathmix is a 60 GHz subharmonic down-conversion mixer, built as a hard
macro on IHP SG13G2 for a short-range radio receiver. It converts an RF input
between 57 and 64 GHz to a 1 GHz IF with the LO at half the RF frequency,
and it has a power-down state and a counted wake-up for the radio's
duty-cycling controller.

The mixing stage is a bottom-LO Gilbert cell. An npn13G2 push-push pair with
grounded emitters and tied collectors is biased near class B by a VBE mirror.
Driven by the differential LO, it rectifies the LO into a current rich in
2LO, which flows through a short tuning line into the common emitters of the
RF pair. The RF pair's transconductance is switched at 2LO, so it mixes RF
down to RF - 2LO. The IF is taken across 150 ohm rsil loads and buffered by
emitter followers into a 50 ohm differential load.

```
 rf_in ─[balun_rf]─┬─[lshunt, centre tap on vb_rf]      lo_in ─[balun_lo]─ centre tap on vb_lo
                   │                                            │
          ┌────────┴───────────────────── core ─────────────────┴────────────┐
          │  RF pair (8+8 units) ─ e_rf ═[tline]═ c_lo ─ push-push (8+8 units) │
          │  150 ohm rsil loads ─ emitter followers (8+8) ─ degenerated tails │
          └───────────────────────────────┬──────────────────────────────────┘
                                    if_p, if_n ─[if_clamp]─ 50 ohm (next stage)
 iref ─[bias: hv mirror bank, power-down switches]─ i_lo, i_ef, vb_rf
 en, clk, rst_n ─[wake_seq, 1.2 V]─ bias_en, clamp ─[sg13g2_buf_2]─[level_shifter]─ avdd level
```

## Results

Every figure below comes from the whole sign-off run (`make test`, which runs
`signoff run signoff/strathmix.toml`) on the schematic, with every analog
block as transistors and the passives as lumped models. None comes from an
extracted layout or from the model yet, since neither is built. The worst
value over the four corners is given, and the leakage over 10 mismatch
samples at each corner.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Conversion gain at 60 GHz, typical | at least 7 dB | 9.8 dB | tt |
| Conversion gain at 60 GHz | at least 4 dB | 6.3 dB | slow_hot |
| Conversion gain at 57 GHz | at least 3 dB | 5.9 dB | slow_hot |
| Conversion gain at 64 GHz | at least 3 dB | 6.5 dB | slow_hot |
| IF response, 4 GHz against 0.5 GHz | within 3 dB | 1.75 dB | slow_hot |
| 2LO at the RF port, 0 dBm LO | at most -40 dBm | -45.1 dBm | slow_cold, sample 10 |
| DC power when enabled | at most 48 mW | 33.1 mW | tt |
| Power-down current at 85 C, iref included | at most 5 uA | 1.76 uA | fast_hot |
| Enable edge to ready, LO and RF off | at most 100 ns | 90.2 ns | slow_hot |
| Branch current error at ready | at most 2 % | 0.008 % | fast_hot |
| Largest VCE, LO off, 2.625 V, -40 and 85 C (project row) | at most 1.6 V | 1.47 V | fast_hot |
| Model gain against transistors | within 1 dB | not built | |
| Input 1 dB compression, from the model (stretch) | at least -20 dBm | not built | |
| Sequencer bench, reset test and flow | | not built | |

The full table, with every corner, is written to
`build/signoff/strathmix/spec/table.md` by each run. The design notes in
`doc/design_notes.rst` hold the figures of each stage against the budget.

## Getting started

The sign-off tool `signoff` is needed, together with ngspice, Verilator,
Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` runs every bench at
every corner and judges each figure against the specification's limits, which
are copied unchanged into `signoff/strathmix.limits.toml`. Its last line is
the verdict, and only SIGNOFF PASS is signed off. Today the run ends in
SIGNOFF OPEN, and the open items are listed in `signoff/pending`.

Each of these two commands does all of its own set-up (Python packages, the
Verilator model and the gate netlist of the sequencer):

```
make mixer     # the whole mixer at tt, printing the gain at 57, 60 and 64 GHz
make test      # what CI runs: the measurement tests, then the whole sign-off
```

A whole `make test` took 8.2 minutes on 8 cores (60 CPU minutes), run as `.ci/run` in a fresh clone.

## Benches

Each bench is a plain ngspice deck in `benches/`. The RF benches use 0.5 ps
steps and measure over whole common periods after 6 ns of settling. The CPU
time is for one run, measured with `time` on the run folders of the sign-off
run above.

| Bench | What it runs | Runs | CPU time, tt | CPU time, slowest corner |
|---|---|---|---|---|
| conv | whole macro, LO at 28, 29.5 and 31.5 GHz, gain at 57, 60 and 64 GHz, three transients in one deck | 4 (12 transients) | 221 s, 74 s a transient | 236 s at slow_hot, 79 s a transient |
| ifbw | LO at 29.5 GHz, RF tones at 59.5 and 63 GHz together, gain at 0.5 and 4 GHz IF | 4 | 76 s | 82 s at slow_hot |
| leak | LO only, 2LO into the 50 ohm RF termination, 10 mismatch samples | 40 | 48 s | 52 s at fast_hot |
| power | acceptance stimulus, average of avdd, dvdd and the iref pin | 1 | 72 s | tt only |
| pd | enabled, en low with clk stopped, then clk running, at 85 C, sequencer as kit transistors | 4 | 47 s | 48 s at fast_hot |
| wake | power-down by transient, wake through d_cosim and Verilator, every branch at ready | 4 | 13 s | 13 s at tt |
| vce | LO off at 2.625 V, -40 C and 85 C, largest VCE | 8 | 2 s | 2 s |
| stages, balun | stage levels and balun loss for the design notes, not run by sign-off (`make stages`) | | | |

## Files

| Path | Contents |
|---|---|
| `cells/` | core, bias, level_shifter, if_clamp and the analog top strathmix, one subcircuit a file |
| `passives/` | lumped balun, shunt inductor and tuning line, Q of 10 |
| `rtl/` | wake_seq, its d_cosim wrapper, and the converter of its gate netlist to SPICE |
| `benches/` | the ngspice testbenches and the measurement scripts they call |
| `tests/` | tests of the measurement scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, design review table and design failures |
