* chain model calibrated by cal_ctrl through an ideal crossbar and the comparator model
.include $ROOT/benches/pad_load.spice
.include $ROOT/spice/cal_ctrl_cosim.spice

* SUPPLY, CLOCK AND RESET
vsup VDD 0 {vdd}
vgnd VSS 0 0
vclk CLK_S 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk CLK_S CLK 25
vrst RST_S 0 pwl(0 0 50n 0 50.05n {vdd})
rrst RST_S RST_N 25

* INPUTS
* The model has no calibration switches, so TAP and REF stay at 0 V through
* the search, as the switches would hold them, until a 10 mV TAP step
* measures the gain. The DAC's centre unit joins S2 while the swapped search
* runs, which the model's six code inputs do not carry, so REF is raised by
* shift, half a step, then. The deck that includes this sets shift.
vtap TAP_S 0 pwl(0 0 1.4u 0 1.40005u 0.01)
rtap TAP_S TAP 25
bref REF_S 0 v = (v(swap) > {vdd/2} && v(cmp_en) > {vdd/2}) ? {shift} : 0
rref REF_S REF 25

* MODEL AND PAD LOADS
nchain TAP REF OUTT OUTR VDD VSS VSS D5 D4 D3 D2 D1 D0 chain_fit
xloadt VDD OUTT VSS pad_load
xloadr VDD OUTR VSS pad_load

* CROSSBAR AND COMPARATOR
* Ideal switches: straight while SWAP is low, crossed while it is high.
bcmpp CMPP VSS v = v(swap) > {vdd/2} ? v(outr) : v(outt)
bcmpn CMPN VSS v = v(swap) > {vdd/2} ? v(outt) : v(outr)
ncmp CMPP CMPN DEC VDD VSS comparator_fit

* CALIBRATION LOGIC
* Re-calibration request and code override held idle
xlogic VDD VSS CLK RST_N DEC VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ D5 D4 D3 D2 D1 D0 CAL SWAP CMP_EN DONE RANGE
+ A5 A4 A3 A2 A1 A0 B5 B4 B3 B2 B1 B0 cal_ctrl_sim
