* cal_ctrl through Verilator and d_cosim, with the bridges that tie it to the transistors
.subckt cal_ctrl_sim VDD VSS CLK RST_N DEC RECAL MUX_MODE OVERRIDE_EN
+ OVERRIDE5 OVERRIDE4 OVERRIDE3 OVERRIDE2 OVERRIDE1 OVERRIDE0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL SWAP CMP_EN DONE RANGE
+ CODEA5 CODEA4 CODEA3 CODEA2 CODEA1 CODEA0 CODEB5 CODEB4 CODEB3 CODEB2 CODEB1 CODEB0

* INPUT BRIDGES
* Fixed thresholds near mid-rail hold at every corner supply. CLK and DEC pass
* equal 10 ps delays, so the sampling order is the one the transistors give.
ainputs [%vd(OVERRIDE5 VSS) %vd(OVERRIDE4 VSS) %vd(OVERRIDE3 VSS) %vd(OVERRIDE2 VSS)
+  %vd(OVERRIDE1 VSS) %vd(OVERRIDE0 VSS) %vd(OVERRIDE_EN VSS) %vd(MUX_MODE VSS)
+  %vd(RECAL VSS) %vd(DEC VSS) %vd(RST_N VSS) %vd(CLK VSS)]
+ [override5_d override4_d override3_d override2_d override1_d override0_d
+  override_en_d mux_mode_d recal_d dec_d rst_n_d clk_d] cal_ctrl_input
.model cal_ctrl_input adc_bridge in_low=0.5 in_high=0.58 rise_delay=10p fall_delay=10p

* VERILATED LOGIC
* d_cosim takes the first node of each list as the most significant bit.
* The 100 ps delay stands for the clock-to-output time of the registers.
acore [override5_d override4_d override3_d override2_d override1_d override0_d
+  override_en_d mux_mode_d recal_d dec_d rst_n_d clk_d]
+ [codeb5_d codeb4_d codeb3_d codeb2_d codeb1_d codeb0_d
+  codea5_d codea4_d codea3_d codea2_d codea1_d codea0_d
+  range_d done_d cmp_en_d swap_d cal_d
+  trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ cal_ctrl_core
.model cal_ctrl_core d_cosim simulation="$ROOT/build/cosim/cal_ctrl_cosim.so" delay=100p

* OUTPUT BRIDGES
* 50 ps edges into the kit cells that buffer each output
aoutputs [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d swap_d cmp_en_d done_d range_d]
+ [%vd(TRIM5 VSS) %vd(TRIM4 VSS) %vd(TRIM3 VSS) %vd(TRIM2 VSS) %vd(TRIM1 VSS) %vd(TRIM0 VSS)
+  %vd(CAL VSS) %vd(SWAP VSS) %vd(CMP_EN VSS) %vd(DONE VSS) %vd(RANGE VSS)]
+ cal_ctrl_output
.model cal_ctrl_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* readout of both search results, read by benches only
areadout [codea5_d codea4_d codea3_d codea2_d codea1_d codea0_d
+  codeb5_d codeb4_d codeb3_d codeb2_d codeb1_d codeb0_d]
+ [%vd(CODEA5 VSS) %vd(CODEA4 VSS) %vd(CODEA3 VSS) %vd(CODEA2 VSS) %vd(CODEA1 VSS) %vd(CODEA0 VSS)
+  %vd(CODEB5 VSS) %vd(CODEB4 VSS) %vd(CODEB3 VSS) %vd(CODEB2 VSS) %vd(CODEB1 VSS) %vd(CODEB0 VSS)]
+ cal_ctrl_output

.ends cal_ctrl_sim
