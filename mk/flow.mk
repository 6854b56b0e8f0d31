# CALIBRATION LOGIC THROUGH ORFS
# The same script is the bench flow of signoff/proberail.toml; results land in build/flow.
FLOW_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/cal_ctrl/base

.PHONY: flow flow-png
flow:
	tclsh flow/run.tcl

# The picture in doc/layout is committed; `make flow-png` writes it again from the last run.
flow-png:
	@test -f $(FLOW_RESULTS)/6_final.gds || { echo "no routed cal_ctrl in $(FLOW_RESULTS), run make flow first"; exit 1; }
	@mkdir -p $(BUILD)/flow/png
	cp $(FLOW_RESULTS)/6_final.gds $(BUILD)/flow/png/cal_ctrl.gds
	tclsh scripts/layout_png.tcl $(BUILD)/flow/png/cal_ctrl.gds
