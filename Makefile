# ----------------------------------------------------------------------------
# Makefile    Build, tests, benches and sign-off of the converter
# ----------------------------------------------------------------------------

CONFIG  := signoff/anorad.toml
TARGETS := signoff/targets/make.toml
CORNER  ?= tt
BUILD   := build
COSIM   := $(BUILD)/cosim/anorad_cosim.vvp
MODEL_TB := $(BUILD)/model/model_tb.vvp
AGREE_TB := $(BUILD)/model/agree_tb.vvp
RAMP    := $(BUILD)/model/obj/ramp
RTL     := rtl/anorad_ctrl.sv rtl/anorad_weights.svh

.PHONY: all build weights capset layout layout-png plots flow test convert tolerance timing settle offset loop startup model switch crossings logic fast-path signoff clean

all: build

build: $(COSIM) $(MODEL_TB) $(AGREE_TB) $(RAMP)

# ----------------------------------------------------------------------------
# Generated sources (committed, regenerated on demand)
# ----------------------------------------------------------------------------
weights:
	tclsh scripts/gen_weights.tcl rtl/anorad_weights.svh

capset:
	tclsh scripts/gen_capset.tcl cells/capset.spice

# ----------------------------------------------------------------------------
# Drawn stage
# ----------------------------------------------------------------------------
GDS := $(BUILD)/gds/stage.gds

layout:
	rm -f $(GDS)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/stage.tcl < /dev/null
	test -s $(GDS)

# the benches of the stage's rows simulate the drawn stage
$(GDS): $(wildcard layout/*.tcl)
	$(MAKE) layout

# datasheet picture of the drawn stage (committed)
layout-png: layout
	xvfb-run -a magic -d XR -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/plot.tcl < /dev/null
	test -s doc/stage_layout.png

# ----------------------------------------------------------------------------
# Controller layout
# ----------------------------------------------------------------------------
# stock OpenROAD flow in build/flow, with the flow bench's figures
flow:
	tclsh scripts/flow_bench.tcl

# ----------------------------------------------------------------------------
# Controller for d_cosim
# ----------------------------------------------------------------------------
$(COSIM): $(RTL) benches/cosim/anorad_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Irtl -o $@ rtl/anorad_ctrl.sv benches/cosim/anorad_cosim.sv

# ----------------------------------------------------------------------------
# Model bench: calibration and sine in Icarus, the ramp in Verilator
# ----------------------------------------------------------------------------
$(MODEL_TB): $(RTL) model/anorad_model.sv benches/model_tb.sv benches/model_code.svh
	mkdir -p $(dir $@)
	iverilog -g2012 -Irtl -Ibenches -o $@ rtl/anorad_ctrl.sv model/anorad_model.sv benches/model_tb.sv

$(AGREE_TB): $(RTL) model/anorad_model.sv benches/agree_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Irtl -o $@ rtl/anorad_ctrl.sv model/anorad_model.sv benches/agree_tb.sv

$(RAMP): $(RTL) model/anorad_model.sv benches/ramp_tb.sv benches/model_code.svh
	mkdir -p $(BUILD)/model
	verilator --binary -j 1 -Wno-fatal -Wno-lint -Wno-style --top-module ramp_tb -Irtl -Ibenches \
	    --Mdir $(BUILD)/model/obj model/anorad_model.sv benches/ramp_tb.sv -o ramp > $(BUILD)/model/verilator.log

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: build
	tclsh tests/run.tcl

# ----------------------------------------------------------------------------
# Benches, one corner at a time (CORNER=tt ss_cold ss_hot ff_cold)
# ----------------------------------------------------------------------------
convert: build $(GDS)
	signoff sim $(CONFIG) convert --corner $(CORNER)

settle: build $(GDS)
	signoff sim $(CONFIG) settle --corner $(if $(filter tt,$(CORNER)),ss_cold,$(CORNER))

offset: build $(GDS)
	signoff sim $(CONFIG) offset --corner $(if $(filter tt,$(CORNER)),ss_cold,$(CORNER)) --samples 0

loop: build $(GDS)
	signoff sim $(CONFIG) loop --corner $(CORNER)

startup: build
	signoff sim $(CONFIG) startup --corner $(CORNER)

model: build $(GDS)
	signoff sim $(CONFIG) model --corner $(if $(filter tt,$(CORNER)),ss_cold,$(CORNER)) --samples 0

switch: build
	signoff sim $(TARGETS) switch --corner ss_cold

# one frame per mode against a run with ten times tighter tolerances
tolerance: build
	signoff sim $(TARGETS) tolerance --corner $(CORNER)

# strobe, decision and release times
timing: build
	signoff sim $(TARGETS) timing --corner $(CORNER)

# each block's shortest bench at the crossings of the ranges, into doc/
CROSSINGS := ss_cold_rc_low ff_hot_low ff_cold_rc_high
crossings: build
	mkdir -p $(BUILD)/signoff/crossings
	for corner in $(CROSSINGS); do \
	    signoff sim signoff/targets/crossings.toml startup timing switch settle --corner $$corner \
	        --out $(BUILD)/signoff/crossings/$$corner > $(BUILD)/signoff/crossings/$$corner.log; \
	done; true
	tclsh scripts/crossings_doc.tcl doc/crossings.md $(BUILD)/signoff/crossings \
	    "commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)" $(CROSSINGS)

# ----------------------------------------------------------------------------
# Controller
# ----------------------------------------------------------------------------
# self-checking bench and reset test in Icarus
logic:
	tclsh scripts/logic_bench.tcl

# the model's fast path over a ramp of 2^20 conversions; Icarus takes about
# four minutes for it, so the ramp is built with Verilator
FAST_PATH := $(BUILD)/fast_path
fast-path:
	mkdir -p $(FAST_PATH)
	tclsh scripts/model_params.tcl $(FAST_PATH)/nominal.params
	verilator --binary -j 1 -Wno-fatal -Wno-lint -Wno-style --top-module fast_path_tb \
	    --Mdir $(FAST_PATH)/obj model/anorad_model.sv tests/logic/fast_path_tb.sv -o fast_path
	$(FAST_PATH)/obj/fast_path +model_params=$(FAST_PATH)/nominal.params +model_seed=1

# ----------------------------------------------------------------------------
# Datasheet plots (committed), from a sign-off run's model bench
# ----------------------------------------------------------------------------
# RUN names the spec folder of the run, PLOT_SAMPLE the model run plotted
RUN         ?= $(BUILD)/signoff/anorad/spec
PLOT_SAMPLE ?= ss_hot_sample_1
plots:
	tclsh scripts/plot.tcl dnl $(RUN)/model/$(PLOT_SAMPLE)/ramp_codes.txt doc/dnl.png 10
	tclsh scripts/plot.tcl spectrum $(RUN)/model/$(PLOT_SAMPLE)/sine_codes.txt doc/spectrum.png 10 100000
	tclsh scripts/plot.tcl waveform $(RUN)/model/$(PLOT_SAMPLE)/settle/settle.dat diff doc/settling.png \
	    "Residue in the model bench's 10-bit frames, $(PLOT_SAMPLE)"
	rm -f doc/*.svg

# ----------------------------------------------------------------------------
# Sign-off, every bench at every corner
# ----------------------------------------------------------------------------
signoff: build $(GDS)
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
