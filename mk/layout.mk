# DRAWN BLOCKS
# Each script in layout/ runs in its own folder, because the kit's device
# generators save their cells beside the layout, and writes CELL.gds there.
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: layout
all: layout
layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	@rm -rf $(@D)/$* && mkdir -p $(@D)/$*
	cd $(@D)/$* && $(MAGIC) $(abspath $<) < /dev/null > magic.log 2>&1 || { tail -30 magic.log; exit 1; }
	@test -s $(@D)/$*/$*.gds || { tail -30 $(@D)/$*/magic.log; echo "magic wrote no layout for $*"; exit 1; }
	cp $(@D)/$*/$*.gds $@

# LAYOUT PICTURES
# The PNGs in doc/layout are committed; `make layout-png` writes them again.
.PHONY: layout-png
layout-png: layout
	tclsh scripts/layout_png.tcl $(DRAWN:%=$(BUILD)/layout/%.gds)
