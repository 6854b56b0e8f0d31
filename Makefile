PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

BUILD := build
CELLS := input_switches sense_pair self_bias startup trim_dac out_buffer swap_switches comparator
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists logic test clean
all: netlists logic

netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

test: all
	tclsh tests/run.tcl

clean:
	rm -rf $(BUILD)

-include mk/*.mk
