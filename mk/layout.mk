# DRAWN BLOCKS
# Each script in layout/ runs in its own folder, because the kit's device
# generators save their cells beside the layout, and writes CELL.gds there.
# Magic writes rppd without the kit's EXTBlock, which the next step adds.
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: layout
all: layout
layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl scripts/rppd_extblock.tcl
	@rm -rf $(@D)/$* && mkdir -p $(@D)/$*
	cd $(@D)/$* && $(MAGIC) $(abspath $<) < /dev/null > magic.log 2>&1 || { tail -30 magic.log; exit 1; }
	@test -s $(@D)/$*/$*.gds || { tail -30 $(@D)/$*/magic.log; echo "magic wrote no layout for $*"; exit 1; }
	tclsh scripts/rppd_extblock.tcl $(@D)/$*/$*.gds $*
	cp $(@D)/$*/$*.gds $@

# LAYOUT PICTURES
# The PNGs in doc/layout are committed; `make layout-png` writes them again.
.PHONY: layout-png
layout-png: layout
	tclsh scripts/layout_png.tcl $(DRAWN:%=$(BUILD)/layout/%.gds)

# MERGED EXTRACTIONS
# The chain simulates every drawn block but the self-bias and the start-up
# circuit from Magic's extraction with parallel fingers merged
# (scripts/merged_netlist.tcl), which holds the same capacitors and junctions
# as the unmerged one in a tenth of the devices.
MERGED := sense_pair trim_dac input_switches swap_switches out_buffer comparator
layout: $(MERGED:%=$(BUILD)/layout/%.merged.spice)

$(BUILD)/layout/%.merged.spice: $(BUILD)/layout/%.gds $(BUILD)/netlist/%.spice scripts/merged_netlist.tcl
	@rm -f $@ $(@D)/$*/$*.merged.spice $(@D)/$*/$*.merged.part
	cd $(@D)/$* && CELL=$* SCHEMATIC=$(abspath $(BUILD)/netlist/$*.spice) $(MAGIC) $(abspath scripts/merged_netlist.tcl) < /dev/null > merged.log 2>&1 || { tail -30 merged.log; exit 1; }
	@test -s $(@D)/$*/$*.merged.spice || { tail -30 $(@D)/$*/merged.log; echo "magic wrote no merged netlist for $*"; exit 1; }
	cp $(@D)/$*/$*.merged.spice $@
