# Maystim build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
BUILD := build
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := rtl/ms_ctrl.sv rtl/ms_ctrl_cosim.sv

.PHONY: all netlists cosim proof test check signoff clean

all: netlists cosim proof

netlists: $(NETLISTS)

# Run each netlister alone: xschem runs that start together can cut a hierarchical netlist short.
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -q "IS MISSING" $@ || { echo "$@ has a missing symbol"; exit 1; }

cosim: $(BUILD)/ms_ctrl.vvp

$(BUILD)/ms_ctrl.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL)

proof: netlists cosim
	signoff sim signoff/maystim.toml channel --corner tt --samples 0

test: netlists cosim
	$(PYTHON) -m pytest -q tests

check: test signoff

signoff: netlists cosim
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
