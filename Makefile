# strathmix build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
# Python with the klayout module, for the layout scripts
PYTHON_EXE ?= python3
NGSPICE_SRC ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)

BUILD := build/rtl
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

SEQ_SOURCES := rtl/wake_seq.sv
COSIM_SOURCES := rtl/wake_seq_cosim.sv $(SEQ_SOURCES)
COSIM_OBJ := $(BUILD)/wake_seq_cosim_obj
COSIM_LIB := $(BUILD)/wake_seq_cosim.so
GATES_JSON := $(BUILD)/wake_seq_gates.json
GATES_SPICE := $(BUILD)/wake_seq_gates.sp
CORE_GDS := build/gds/core.gds
BIAS_GDS := build/gds/bias.gds
LEVEL_SHIFTER_GDS := build/gds/level_shifter.gds
IF_CLAMP_GDS := build/gds/if_clamp.gds
MACRO_GDS := build/gds/strathmix_analog.gds
MACRO_LEF := build/lef/strathmix_analog.lef
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

MODEL_SOURCES := model/strathmix_pkg.sv $(SEQ_SOURCES) model/strathmix_model.sv model/strathmix_model_tb.sv
MODEL_BUILD := build/model
MODEL_TB := $(MODEL_BUILD)/strathmix_model_tb
MODEL_VVP := $(MODEL_BUILD)/strathmix_model_tb.vvp

.PHONY: all rtl gates layout model seq flow wake-views picture clean deps mixer stages mismatch crossings test \
  plot-deps curve-runs curves noise datasheet-table model-band

all: rtl gates layout model seq

# Python packages that the benches and tests import
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest

# The whole mixer at tt: conversion gain at 57, 60 and 64 GHz
mixer: deps all
	signoff sim signoff/strathmix.toml conv --corner tt

# Signal level at each stage and the baluns alone at tt, for the design notes
stages: deps all
	signoff sim signoff/strathmix.toml balun --corner tt
	signoff sim signoff/strathmix.toml stages --corner tt

# Long mismatch runs at slow_cold, not part of CI: the bias branch currents
# over 20 samples and the 2LO leakage over 50. signoff prints each figure's
# range and sigma over the samples.
mismatch: deps all
	signoff sim signoff/strathmix.toml branches --corner slow_cold --samples 20 -j 2 --out build/signoff/mismatch_branches
	signoff sim signoff/strathmix.toml leak --corner slow_cold --samples 50 -j 2 --out build/signoff/mismatch_leak

# Each block's shortest bench at the crossings of the ranges, outside CI
# vdd and temp are given in every case, because the vce and pd rows would
# otherwise move them to their own values. dvdd keeps the corner's value
# unless it is given. Every case runs, and the failed ones are listed last.
CROSSINGS := build/crossings
SLOW_COLD := --corner slow_cold --at vdd=2.375 --at temp=-40
FAST_HOT_LOW := --corner fast_hot --at vdd=2.375 --at dvdd=1.08 --at temp=85
FAST_COLD_HIGH := --corner fast_hot --at vdd=2.625 --at temp=-40
PASSIVES_HIGH := --at inductance_scale=1.1 --at capacitance_scale=1.1
PASSIVES_LOW := --at inductance_scale=0.9 --at capacitance_scale=0.9
# the kit's resistor and MIM corners against its HBT corners, at -40 and
# 85 C, as corners of their own beside the locked ones
KIT_CROSSINGS := signoff/crossings/strathmix.toml

crossings: deps all
	@failed=""; \
	run() { out=$$1; shift; echo "== $$out"; \
	  signoff sim $(KIT_CROSSINGS) "$$@" -j 2 --out $(CROSSINGS)/$$out || failed="$$failed $$out"; }; \
	run slow_cold_lodrive lodrive $(SLOW_COLD) --at lo_dbm=0; \
	run slow_cold_vce vce $(SLOW_COLD); \
	run slow_cold_wake wake $(SLOW_COLD); \
	run slow_cold_pd pd $(SLOW_COLD); \
	run fast_hot_low_lodrive lodrive $(FAST_HOT_LOW) --at lo_dbm=0; \
	run fast_hot_low_vce vce $(FAST_HOT_LOW); \
	run fast_hot_low_wake wake $(FAST_HOT_LOW); \
	run fast_hot_low_pd pd $(FAST_HOT_LOW); \
	run fast_cold_high_lodrive lodrive $(FAST_COLD_HIGH) --at lo_dbm=0; \
	run fast_cold_high_lodrive_strong lodrive $(FAST_COLD_HIGH) --at lo_dbm=2; \
	run fast_cold_high_vce vce $(FAST_COLD_HIGH); \
	run fast_cold_high_wake wake $(FAST_COLD_HIGH); \
	run fast_cold_high_pd pd $(FAST_COLD_HIGH); \
	run slow_hot_passives_high ifbw --corner slow_hot $(PASSIVES_HIGH); \
	run slow_hot_passives_low ifbw --corner slow_hot $(PASSIVES_LOW); \
	run slow_cold_passives_high ifbw --corner slow_cold $(PASSIVES_HIGH); \
	run slow_cold_passives_low ifbw --corner slow_cold $(PASSIVES_LOW); \
	run leak_28 leak_28; \
	run leak_31p5 leak_31p5; \
	run fast_hot_low_conv conv $(FAST_HOT_LOW); \
	run fast_hot_low_ifbw ifbw $(FAST_HOT_LOW); \
	run fast_hot_low_leak leak $(FAST_HOT_LOW) --samples 10; \
	run fast_cold_high_conv conv $(FAST_COLD_HIGH); \
	run fast_cold_high_ifbw ifbw $(FAST_COLD_HIGH); \
	run fast_cold_high_leak leak $(FAST_COLD_HIGH) --samples 10; \
	run slow_hot_passives_high_lodrive_weak lodrive --corner slow_hot --at lo_dbm=-2 $(PASSIVES_HIGH); \
	run slow_hot_passives_low_lodrive_weak lodrive --corner slow_hot --at lo_dbm=-2 $(PASSIVES_LOW); \
	run fast_hot_passives_high_lodrive_strong lodrive --corner fast_hot --at lo_dbm=2 $(PASSIVES_HIGH); \
	run fast_hot_passives_low_lodrive_strong lodrive --corner fast_hot --at lo_dbm=2 $(PASSIVES_LOW); \
	run slow_hot_low_r_passives_high_lodrive_weak lodrive --corner slow_hot_low_r --at lo_dbm=-2 $(PASSIVES_HIGH); \
	run slow_hot_low_r_passives_low_lodrive_weak lodrive --corner slow_hot_low_r --at lo_dbm=-2 $(PASSIVES_LOW); \
	for corner in $$(awk '/^\[\[corner\]\]/ { wanted = 1 } wanted && /^name = / { gsub(/"/, "", $$3); print $$3; wanted = 0 }' $(KIT_CROSSINGS)); do \
	  run $${corner}_band band --corner $$corner; \
	  run $${corner}_lodrive lodrive --corner $$corner; \
	done; \
	if [ -n "$$failed" ]; then echo "Crossings that failed or missed a row:$$failed"; exit 1; fi; \
	echo "Every crossing ran and met its rows."

# Datasheet curves, not part of CI
# Each sweep is one signoff sim with its own folder in build/curves, and its
# printed figures and CPU time are kept beside it. The collect script turns
# them into the CSV files in doc/curves, and the plot script draws those.
# Every gain point gives lo_freq, if_freq, lo_dbm and rf_dbm, which the
# gain bench's post needs. The RF is at 2 lo_freq + if_freq.
CURVES := build/curves
CORNERS := tt slow_cold slow_hot fast_hot slow_hot_low_r
LO_BAND := 28e9,28.5e9,29e9,29.5e9,30e9,30.5e9,31e9,31.5e9
GAIN_AT := --at if_freq=1e9 --at lo_dbm=0 --at rf_dbm=-30

plot-deps: deps
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib

# Each sweep writes its command, the tree it ran on, its printed figures
# and its CPU time beside its folder.
SWEEP = sweep() { out=$$1; shift; echo "== $$out"; \
	  echo "signoff sim signoff/strathmix.toml $$* -j 2 --out $(CURVES)/$$out" > $(CURVES)/$$out.cmd; \
	  git describe --always --dirty >> $(CURVES)/$$out.cmd; \
	  /usr/bin/time -f '%U %S' -o $(CURVES)/$$out.cpu \
	    signoff sim signoff/strathmix.toml "$$@" -j 2 --out $(CURVES)/$$out > $(CURVES)/$$out.log \
	    || failed="$$failed $$out"; }

curve-runs: deps all
	@mkdir -p $(CURVES)
	@failed=""; $(SWEEP); \
	for corner in $(CORNERS); do \
	  sweep gain_$$corner gain --corner $$corner --at lo_freq=$(LO_BAND) $(GAIN_AT); \
	done; \
	for corner in $(CORNERS); do \
	  sweep lodrive_$$corner gain --corner $$corner --at lo_freq=29.5e9 --at if_freq=1e9 \
	    --at lo_dbm=-6,-4,-2,0,2,4 --at rf_dbm=-30; \
	done; \
	sweep ifresponse_tt gain --corner tt --at lo_freq=29.5e9 \
	  --at if_freq=0.5e9,1e9,2e9,3e9,4e9,5e9,6e9 --at lo_dbm=0 --at rf_dbm=-30; \
	sweep compression_tt gain --corner tt --at lo_freq=29.5e9 --at if_freq=1e9 --at lo_dbm=0 \
	  --at rf_dbm=-35,-30,-25,-20,-17.5,-15,-12.5,-10; \
	sweep wake_slow_cold wake --corner slow_cold; \
	if grep -q '^name = "model"' signoff/strathmix.toml; then sweep model_tt model --corner tt; \
	else echo "== model_tt: no model bench in signoff/strathmix.toml yet"; fi; \
	if [ -n "$$failed" ]; then echo "Sweeps that failed:$$failed"; exit 1; fi

curves: plot-deps curve-runs
	$(PYTHON) doc/curves/collect.py $(CURVES) doc/curves
	$(PYTHON) doc/curves/plot.py doc/curves doc

# Noise figure estimate at 60 GHz at each corner, from .noise at the pumped
# pair's average current, which the gain sweep in doc/curves gives. Not in CI.
noise: deps all
	@mkdir -p $(CURVES)
	@failed=""; $(SWEEP); \
	for corner in $(CORNERS); do \
	  settings=$$($(PYTHON) doc/curves/collect.py --noise-at $$corner $(CURVES) doc/curves) || exit 1; \
	  sweep noise_$$corner noise --corner $$corner $$settings; \
	done; \
	if [ -n "$$failed" ]; then echo "Sweeps that failed:$$failed"; exit 1; fi
	$(PYTHON) doc/curves/collect.py $(foreach corner,$(CORNERS),--sweep noise_$(corner)) $(CURVES) doc/curves

# The model against the whole chain at 57 and 64 GHz as well as 60 GHz, at
# every corner, not in CI. Each corner's command, tree, printed figures and
# CPU time are kept in build/model_band.
MODEL_BAND := build/model_band

model-band: deps all
	@mkdir -p $(MODEL_BAND)
	@failed=""; \
	for corner in $(CORNERS); do \
	  out=$(MODEL_BAND)/$$corner; echo "== $$corner"; rm -rf $$out; \
	  echo "signoff sim signoff/strathmix.toml model_band --corner $$corner --out $$out" > $$out.cmd; \
	  git describe --always --dirty >> $$out.cmd; \
	  /usr/bin/time -f '%U %S' -o $$out.cpu \
	    signoff sim signoff/strathmix.toml model_band --corner $$corner --out $$out > $$out.log \
	    || failed="$$failed $$corner"; \
	  grep -h "gain_error" $$out/spec/model_band/$$corner/command.log 2>/dev/null; \
	done; \
	if [ -n "$$failed" ]; then echo "Corners that failed:$$failed"; exit 1; fi

# The datasheet's electrical table from the whole sign-off run that make test
# leaves in build/signoff. RUN names that run in the table's caption.
RUN ?= sign-off run of $(shell git describe --always --dirty)
datasheet-table:
	$(PYTHON) doc/electrical_table.py --values build/signoff/strathmix/spec/values.csv \
	  build/signoff/core/spec/values.csv \
	  $(foreach block,strathmix_analog bias level_shifter if_clamp,--block $(block)=build/signoff/$(block)/spec/values.csv) \
	  --run "$(RUN)" --out doc/electrical_table.rst

# What CI runs: the measurement tests, then the whole sign-off
# Every configuration runs whole, and the target fails if any of them did.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: deps all
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@failed=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

rtl: $(COSIM_LIB)

gates: $(GATES_SPICE)

layout: $(CORE_GDS) $(BIAS_GDS) $(LEVEL_SHIFTER_GDS) $(IF_CLAMP_GDS) $(MACRO_GDS) $(MACRO_LEF)

# Each layout script runs with a temporary folder of its own. IHP's PCell
# library writes its preprocessed modules there under fixed names and
# deletes them after import, so two builds sharing one folder race on them.
draw = scratch=$$(mkdir -p build/tmp && mktemp -d $(CURDIR)/build/tmp/layout.XXXXXX) && \
  TMPDIR=$$scratch $(PYTHON_EXE) $(1) $@ && rm -rf $$scratch

$(CORE_GDS): layout/core.py layout/draw.py
	mkdir -p $(dir $@)
	$(call draw,layout/core.py)

$(BIAS_GDS): layout/bias.py layout/draw.py
	mkdir -p $(dir $@)
	$(call draw,layout/bias.py)

$(LEVEL_SHIFTER_GDS): layout/level_shifter.py layout/draw.py
	mkdir -p $(dir $@)
	$(call draw,layout/level_shifter.py)

$(IF_CLAMP_GDS): layout/if_clamp.py layout/draw.py
	mkdir -p $(dir $@)
	$(call draw,layout/if_clamp.py)

# strathmix_analog places the blocks' GDS by reference, and its LEF comes
# from Magic reading that GDS
$(MACRO_GDS): layout/macro.py layout/draw.py $(CORE_GDS) $(BIAS_GDS) $(LEVEL_SHIFTER_GDS) $(IF_CLAMP_GDS)
	mkdir -p $(dir $@)
	$(call draw,layout/macro.py)

$(MACRO_LEF): $(MACRO_GDS) layout/lef.tcl
	mkdir -p $(dir $@)
	CELL=strathmix_analog GDS=$< LEF=$@ $(MAGIC) layout/lef.tcl < /dev/null > $(dir $@)strathmix_analog.log 2>&1
	test -s $@ || (tail -n 20 $(dir $@)strathmix_analog.log; exit 1)

# The layout pictures in doc/, made by hand when the layout changes, not by CI
picture: $(CORE_GDS) $(MACRO_GDS)
	$(PYTHON_EXE) layout/picture.py $(CORE_GDS) doc/core_layout.png
	$(PYTHON_EXE) layout/picture.py $(MACRO_GDS) doc/strathmix_analog_layout.png 500 1150

# d_cosim library
# These are the steps of ngspice's vlnggen script, which only names its
# output after a .v source. The VL_DATA headers list the wrapper's ports for
# the shim.
$(COSIM_LIB): $(COSIM_SOURCES)
	rm -rf $(COSIM_OBJ)
	mkdir -p $(COSIM_OBJ)
	verilator --Mdir $(COSIM_OBJ) --prefix Vlng --cc --top-module wake_seq_cosim $(COSIM_SOURCES)
	sed -n 's/.*VL_IN\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inputs.h
	sed -n 's/.*VL_OUT\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/outputs.h
	sed -n 's/.*VL_INOUT\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inouts.h
	verilator --Mdir $(COSIM_OBJ) --prefix Vlng --CFLAGS -fpic --CFLAGS -I$(NGSPICE_SRC) \
	  --cc --build --build-jobs 1 --exe --top-module wake_seq_cosim \
	  $(NGSPICE_SRC)/verilator_main.cpp $(NGSPICE_SRC)/verilator_shim.cpp $(COSIM_SOURCES)
	g++ -shared -o $@ $(COSIM_OBJ)/verilator_shim.o $(COSIM_OBJ)/verilated.o \
	  $(COSIM_OBJ)/verilated_threads.o $(COSIM_OBJ)/Vlng__ALL.a -pthread

# Model testbench for the model bench, which passes each corner's fitted
# parameters as plusargs, and the same testbench in Icarus for the
# model_simulators bench
model: $(MODEL_TB) $(MODEL_VVP)

$(MODEL_TB): $(MODEL_SOURCES)
	rm -rf $(MODEL_BUILD)/obj
	mkdir -p $(MODEL_BUILD)
	verilator --binary --timing --timescale 1ps/1fs --build-jobs 1 --Mdir $(MODEL_BUILD)/obj \
	  --top-module strathmix_model_tb -o strathmix_model_tb $(MODEL_SOURCES)
	cp $(MODEL_BUILD)/obj/strathmix_model_tb $@

$(MODEL_VVP): $(MODEL_SOURCES)
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -o $@ $(MODEL_SOURCES)

# Gate-level netlist
# The clock gate is instantiated as sg13g2_lgcp_1 under SYNTHESIS, so the
# Liberty is read first to give Yosys its interface.
SYNTH_SCRIPT := \
  read_liberty -lib $(LIBERTY); \
  read_slang $(SEQ_SOURCES) --top wake_seq; \
  hierarchy -check -top wake_seq; \
  synth -top wake_seq -flatten; \
  dfflibmap -liberty $(LIBERTY); \
  abc -liberty $(LIBERTY); \
  opt_clean -purge; \
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
  opt_clean -purge; \
  check -assert; \
  tee -o $(BUILD)/wake_seq_gates.stat stat -liberty $(LIBERTY); \
  write_json $(GATES_JSON)

$(GATES_SPICE): $(SEQ_SOURCES) rtl/gates_to_spice.py
	mkdir -p $(BUILD)
	TMPDIR=/tmp yosys -q -l $(BUILD)/wake_seq_gates.log -p '$(SYNTH_SCRIPT)'
	$(PYTHON) rtl/gates_to_spice.py $(GATES_JSON) $(CELL_SPICE) $@ \
	  --top wake_seq --name wake_seq_gates --ports 'en clk rst_n bias_en clamp ready'

clean:
	rm -rf $(BUILD) build/gds build/lef build/seq build/tmp $(MODEL_BUILD)

# Sequencer testbench around the model
SEQ_BENCH := build/seq/Vseq_tb
SEQ_BENCH_SOURCES := model/strathmix_pkg.sv model/strathmix_model.sv $(SEQ_SOURCES) tests/logic/seq_tb.sv

seq: $(SEQ_BENCH)

$(SEQ_BENCH): $(SEQ_BENCH_SOURCES)
	rm -rf build/seq/obj
	mkdir -p build/seq/obj
	verilator --binary --timing --timescale 1ps/1fs -Wno-ZERODLY --top-module seq_tb \
	  --Mdir build/seq/obj -o ../Vseq_tb --build-jobs 1 $(SEQ_BENCH_SOURCES)

# The sequencer through the stock flow, outside signoff, into build/flow
flow:
	rm -rf build/flow
	SIGNOFF_DIR=build/flow bash flow/run.sh

# wake_seq handed over as a hard block: the flow's final GDS and the abstract
# LEF that OpenROAD writes from it, into build/gds and build/lef
WAKE_RESULTS := build/flow/results/ihp-sg13g2/wake_seq/base

wake-views: flow
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow \
	  generate_abstract > build/flow/abstract.log 2>&1 || (tail -n 20 build/flow/abstract.log; exit 1)
	mkdir -p build/gds build/lef
	cp $(WAKE_RESULTS)/6_final.gds build/gds/wake_seq.gds
	cp $(WAKE_RESULTS)/wake_seq.lef build/lef/wake_seq.lef
