# CALIBRATION LOGIC FOR D_COSIM
# vlnggen names its library after the first .v file and finds none among
# .sv files, so it writes a bare .so that is renamed here.
COSIM := $(BUILD)/cosim/cal_ctrl_cosim.so
RTL := rtl/cal_ctrl.sv rtl/cal_ctrl_select.sv rtl/cal_ctrl_cosim.sv

logic: $(COSIM)

$(COSIM): $(RTL)
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice -b -q vlnggen -- --top-module cal_ctrl_cosim -Wall $(abspath $(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $(@D)/.so || { cat $(@D)/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv $(@D)/.so $@

# SELF-CHECKING BENCH AND RESET TEST IN ICARUS
# The same script as the logic bench of sign-off, run in build/logic.
.PHONY: logic-bench
logic-bench:
	tclsh benches/logic/run.tcl
