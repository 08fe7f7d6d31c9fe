# Maystim build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
BUILD := build
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
LVS_NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/lvs/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := rtl/ms_ctrl.sv rtl/ms_ctrl_cosim.sv

.PHONY: all netlists cosim layout proof test check signoff crossings model-records model-calibration model-residual model-linearity controller flow clean

all: netlists cosim layout proof

netlists: $(NETLISTS) $(LVS_NETLISTS)

# Run each netlister alone: xschem runs that start together can cut a hierarchical netlist short.
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -q "IS MISSING" $@ || { echo "$@ has a missing symbol"; exit 1; }

# LVS holds the drawn cells against their netlists without the estimated wire loads, which the
# extraction replaces and which have no layout of their own.
$(BUILD)/lvs/%.spice: $(BUILD)/xschem/%.spice
	@mkdir -p $(@D)
	grep -v -i 'cparasitic' $< > $@

cosim: $(BUILD)/ms_ctrl.vvp

$(BUILD)/ms_ctrl.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL)

# Magic draws the quantizer with the kit's generators, then KLayout adds EXTBlock and renders the PNG.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
LAYOUT := $(BUILD)/layout/ms_quantizer.gds $(BUILD)/layout/ms_ladder.gds

layout: $(LAYOUT)

$(LAYOUT) &: layout/quantizer.tcl layout/finish.py
	@mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/quantizer.tcl </dev/null >$(BUILD)/layout/magic.log
	$(KLAYOUT_PYTHON) layout/finish.py

proof: netlists cosim
	signoff sim signoff/maystim.toml channel --corner tt --samples 0

test: netlists cosim
	$(PYTHON) -m pytest -q tests

check: test signoff

# Run the configurations side by side, because the drawn quantizer's checks are mostly serial and would
# otherwise follow the channel's runs. Each log is printed whole once its run ends.
signoff: netlists cosim layout
	@mkdir -p $(BUILD)/ci
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config, log in $(BUILD)/ci/$$name.log"; \
	  { signoff run $$config > $(BUILD)/ci/$$name.log 2>&1; echo $$? > $(BUILD)/ci/$$name.status; } & \
	done; \
	wait; \
	failed=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat $(BUILD)/ci/$$name.log; \
	  test "$$(cat $(BUILD)/ci/$$name.status 2>/dev/null)" = 0 || { echo "signoff run $$config failed"; failed=1; }; \
	done; \
	exit $$failed

# Each block's shortest bench at the crossings of the ranges, outside CI; doc/crossings.md records them.
CROSSING_CORNERS := ss_hot_low ff_hot_low ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := quantizer idac baldac ls ladder_loop rest

crossings: netlists cosim
	@mkdir -p $(BUILD)/crossings
	@printf '%s\n' $(CROSSING_BENCHES) | xargs -P 3 -I{} sh -c \
	  'for corner in $(CROSSING_CORNERS); do \
	     echo "crossings: {} at $$corner"; \
	     signoff sim tb/crossings.toml {} --corner $$corner --samples 0 > $(BUILD)/crossings/{}.$$corner.log 2>&1 \
	       || echo "crossings: {} at $$corner did not finish, see $(BUILD)/crossings/{}.$$corner.log"; \
	   done'
	@grep -h "^row" $(BUILD)/crossings/*.log

# Long records on the channel model, outside CI, from the parameters of a calibration run at tt.
MODEL_PARAMS ?= $(BUILD)/signoff/model_cal/spec/calibration/tt/model_params.txt

$(BUILD)/signoff/model_cal/spec/calibration/tt/model_params.txt: | netlists
	signoff sim signoff/maystim.toml calibration --corner tt --samples 0 --out $(BUILD)/signoff/model_cal

model-records: model-calibration model-residual model-linearity

model-calibration model-residual model-linearity: model-%: $(MODEL_PARAMS)
	$(PYTHON) scripts/model_records.py $* $(MODEL_PARAMS) $(BUILD)/model

# The controller's bench around the model, and its OpenROAD flow with timing at the slow and fast corners
controller:
	$(PYTHON) scripts/controller_bench.py --work $(BUILD)/controller

flow:
	$(PYTHON) flow/run_flow.py --work $(BUILD)/flow

clean:
	rm -rf $(BUILD)
