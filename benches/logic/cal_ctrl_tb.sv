// Self-checking testbench of cal_ctrl around a behavioural chain and comparator.
`timescale 1ns/1ps

module cal_ctrl_tb;

  // MODEL PARAMETERS
  real gain;          // V/V, proberail_chain
  real step;          // V per code, proberail_chain
  real model_offset;  // V at the comparator, proberail_comparator

  // DEVICE UNDER TEST
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dec = 1'bx;
  logic       recal = 1'b0;
  logic       mux_mode = 1'b0;
  logic       override_en = 1'b0;
  logic [5:0] override_code = '0;
  logic [5:0] trim;
  logic       cal;
  logic       swap;
  logic       cmp_en;
  logic       done;
  logic       range;
  logic [5:0] code_a;
  logic [5:0] code_b;

  cal_ctrl dut (.*);

  // 100 MHz, rising edges at 5 ns and every 10 ns after
  always #5 clk = ~clk;

  // CHAIN AND COMPARATOR
  real vin_offset;            // V at the chain input
  real cmp_offset;            // V at the comparator input
  real decision_ns = 3.6;     // inside the 4.0 ns DEC budget
  bit  flips_on = 1'b0;
  int  flip_seed;
  int  flip_slot = 4;
  int  evaluation = 0;        // since CMP_EN rose
  logic decision;

  // DEC is high when the code lies above the null, so the first input of the
  // comparator sees the chain output with its sign turned.
  function automatic logic decides(input logic [5:0] code, input logic swapped);
    real chain;
    real input_volts;
    if ($isunknown(code) || $isunknown(swapped))
      return 1'bx;
    chain = gain * (vin_offset - ($itor(code) - 32.0) * step);
    input_volts = (swapped ? -chain : chain) + cmp_offset;
    return input_volts < 0.0;
  endfunction

  // Every trial of the search spans exactly four evaluations counted from the
  // rise of CMP_EN, so a flip is drawn once for each aligned group of four and
  // never outvotes the majority of three. Slot 4 means no flip.
  always @(negedge clk) begin
    if (cmp_en === 1'b1) begin
      if (evaluation % 4 == 0)
        flip_slot = flips_on ? $unsigned($random(flip_seed)) % 5 : 4;
      decision = decides(trim, swap) ^ (evaluation % 4 == flip_slot);
      evaluation++;
      dec = 1'bx;
      dec <= #(decision_ns) decision;
    end else begin
      evaluation = 0;
    end
  end

  // PREDICTION
  real        threshold_a;
  real        threshold_b;
  logic [5:0] want_a;
  logic [5:0] want_b;
  logic [5:0] want_code;
  logic       want_range;
  logic [0:5][5:0] trials_a;   // trial codes of search A, bit 5 first
  logic [0:5][5:0] trials_b;
  logic [5:0] old_a;
  logic [5:0] old_b;
  logic [5:0] old_code;
  logic       old_range;
  bit         override_expected = 1'b0;

  // Thresholds as fractional codes, from the chain and comparator offsets
  task automatic set_thresholds(input real a, input real b);
    vin_offset = ((a + b) / 2.0 - 32.0) * step;
    cmp_offset = (a - b) / 2.0 * gain * step;
  endtask

  // The successive approximation keeps a trial bit exactly when the trial
  // does not pass the final result.
  task automatic search_trials(input logic [5:0] result, output logic [0:5][5:0] trials);
    logic [5:0] code;
    logic [5:0] trial;
    code = '0;
    for (int k = 5; k >= 0; k--) begin
      trial = code | (6'd1 << k);
      trials[5 - k] = trial;
      if (trial <= result)
        code = trial;
    end
  endtask

  task automatic predict();
    int sum;
    old_a     = want_a;
    old_b     = want_b;
    old_code  = want_code;
    old_range = want_range;

    threshold_a = 32.0 + vin_offset / step + cmp_offset / (gain * step);
    threshold_b = 32.0 + vin_offset / step - cmp_offset / (gain * step);

    // A ends on the highest code at or under its threshold, B on the highest
    // code under its own.
    if (threshold_a < 0.0)
      want_a = 6'd0;
    else if (threshold_a >= 63.0)
      want_a = 6'd63;
    else
      want_a = 6'($rtoi($floor(threshold_a)));
    if (threshold_b <= 0.0)
      want_b = 6'd0;
    else if (threshold_b > 63.0)
      want_b = 6'd63;
    else
      want_b = 6'($rtoi($ceil(threshold_b)) - 1);

    sum = int'(want_a) + int'(want_b) + 1;
    want_code  = 6'(sum / 2);
    want_range = (want_a == 6'd0) || (want_a == 6'd63) || (want_b == 6'd0) || (want_b == 6'd63);
    search_trials(want_a, trials_a);
    search_trials(want_b, trials_b);
  endtask

  // CHECKS
  string case_name;
  string failed_checks [$];
  int    failures = 0;
  int    cases = 0;
  int    case_failures;

  function automatic bit failed_before(input string what);
    foreach (failed_checks[i])
      if (failed_checks[i] == what)
        return 1'b1;
    return 1'b0;
  endfunction

  // A check is counted once for each case, at its first miss.
  task automatic check(input string what, input logic [5:0] got, input logic [5:0] want, input int cycle);
    if (got !== want && !failed_before(what)) begin
      failed_checks.push_back(what);
      failures++;
      case_failures++;
      $display("FAIL %s: %s reads %0d, expected %0d, cycle %0d from the first trial",
               case_name, what, got, want, cycle);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    failed_checks.delete();
    case_failures = 0;
    cases++;
  endtask

  task automatic end_case();
    $display("case %s: thresholds %.2f and %.2f, A %0d, B %0d, code %0d, range %0d, %0d failed",
             case_name, threshold_a, threshold_b, want_a, want_b, want_code, want_range, case_failures);
  endtask

  // Outputs after the rising edge at cycle j, counted from the edge that
  // raises CMP_EN: A from 0 to 23, a four-cycle settle, B from 28 to 51, the
  // mean at 53 and DONE at 54.
  task automatic check_schedule(input int j);
    logic [5:0] trim_wanted;
    if (j < 0)
      trim_wanted = 6'd32;
    else if (j < 24)
      trim_wanted = trials_a[j / 4];
    else if (j < 28)
      trim_wanted = 6'd32;
    else if (j < 52)
      trim_wanted = trials_b[(j - 28) / 4];
    else if (j == 52)
      trim_wanted = trials_b[5];
    else if (j >= 55 && override_expected)
      trim_wanted = override_code;
    else
      trim_wanted = want_code;

    check("CAL", cal, j <= 53, j);
    check("DONE", done, j >= 54, j);
    check("SWAP", swap, j >= 24 && j <= 51, j);
    check("CMP_EN", cmp_en, j >= 0 && j <= 51, j);
    check("trim", trim, trim_wanted, j);
    check("code_a", code_a, j >= 24 ? want_a : old_a, j);
    check("code_b", code_b, j >= 52 ? want_b : old_b, j);
    check("RANGE", range, j >= 53 ? want_range : old_range, j);
  endtask

  // Outputs while a calibrated code is held
  task automatic check_held(input logic [5:0] trim_wanted, input logic [5:0] a, input logic [5:0] b,
                            input logic range_wanted, input int cycle);
    check("CAL", cal, 1'b0, cycle);
    check("DONE", done, 1'b1, cycle);
    check("SWAP", swap, 1'b0, cycle);
    check("CMP_EN", cmp_en, 1'b0, cycle);
    check("trim", trim, trim_wanted, cycle);
    check("code_a", code_a, a, cycle);
    check("code_b", code_b, b, cycle);
    check("RANGE", range, range_wanted, cycle);
  endtask

  task automatic check_hold(input logic [5:0] trim_wanted, input int cycle);
    check_held(trim_wanted, want_a, want_b, want_range, cycle);
  endtask

  task automatic next_cycle();
    @(posedge clk);
    #1;
  endtask

  // SEQUENCES
  // Reset, then the power-up calibration through 20 cycles after DONE. A
  // request pulse can be placed at a cycle of the schedule.
  task automatic power_up(input int request_at);
    want_a = '0;
    want_b = '0;
    want_code = 6'd32;
    want_range = 1'b0;
    predict();

    @(negedge clk);
    rst_n = 1'b0;
    #1;
    check_schedule(-100);
    repeat (3) next_cycle();
    check_schedule(-100);

    // The first edge after release is cycle -63.
    @(negedge clk);
    rst_n = 1'b1;
    for (int j = -63; j <= 74; j++) begin
      next_cycle();
      check_schedule(j);
      if (j == request_at)
        recal = 1'b1;
      if (j == request_at + 4)
        recal = 1'b0;
    end
  endtask

  // A request reaches the sequencer on the third rising edge, which drops
  // DONE and starts the four-cycle wait. The request is dropped after four
  // cycles unless request_held is set, and a second pulse can be placed at a
  // cycle of the new schedule. With by_mode set, a change of mux_mode is the
  // request, and it is held.
  bit request_held = 1'b0;
  bit by_mode = 1'b0;

  task automatic recalibrate(input int request_at);
    logic [5:0] trim_before;
    trim_before = override_expected ? override_code : want_code;
    predict();
    @(negedge clk);
    #1;
    if (by_mode)
      mux_mode = ~mux_mode;
    else
      recal = 1'b1;
    for (int n = 1; n <= 2; n++) begin
      next_cycle();
      check_held(trim_before, old_a, old_b, old_range, n - 7);
    end
    for (int j = -4; j <= 74; j++) begin
      next_cycle();
      check_schedule(j);
      if ((j == -2 && !request_held) || j == request_at + 4)
        recal = 1'b0;
      if (j == request_at)
        recal = 1'b1;
    end
  endtask

  // A change of mux_mode at cycle change_at of a re-calibration restarts it:
  // the old schedule runs two more edges, and the third starts the wait
  // again. The codes of the aborted run were never written, so the
  // prediction stands.
  task automatic mode_change_in_schedule(input int change_at);
    predict();
    @(negedge clk);
    #1 recal = 1'b1;
    repeat (2) next_cycle();
    for (int j = -4; j <= change_at + 2; j++) begin
      next_cycle();
      check_schedule(j);
      if (j == -2)
        recal = 1'b0;
      if (j == change_at)
        mux_mode = ~mux_mode;
    end
    if (change_at + 2 >= 24)
      old_a = want_a;
    for (int j = -4; j <= 74; j++) begin
      next_cycle();
      check_schedule(j);
    end
  endtask

  // Override raised or dropped in the low phase. trim follows on the third
  // rising edge.
  task automatic set_override(input logic enable, input logic [5:0] code, input int cycles);
    logic [5:0] trim_before;
    trim_before = override_en ? override_code : want_code;
    @(negedge clk);
    #1;
    override_code = code;
    override_en = enable;
    for (int n = 1; n <= cycles; n++) begin
      next_cycle();
      if (n < 3)
        check_hold(trim_before, n);
      else
        check_hold(enable ? code : want_code, n);
    end
  endtask

  // CASES
  initial begin
    if (!$value$plusargs("gain=%g", gain))
      $fatal(1, "no +gain");
    if (!$value$plusargs("step=%g", step))
      $fatal(1, "no +step");
    if (!$value$plusargs("comparator_offset=%g", model_offset))
      $fatal(1, "no +comparator_offset");

    // Two thresholds just under the next code, in both orders
    begin_case("floor_pair");
    set_thresholds(17.9, 23.9);
    power_up(-1000);
    end_case();

    begin_case("floor_pair_reversed");
    set_thresholds(23.9, 17.9);
    power_up(-1000);
    end_case();

    begin_case("floor_pair_odd_sum");
    set_thresholds(17.9, 24.9);
    power_up(-1000);
    end_case();

    // Searches that end on the rails
    begin_case("range_low");
    set_thresholds(-5.5, -9.5);
    power_up(-1000);
    end_case();

    begin_case("range_high");
    set_thresholds(70.5, 66.5);
    power_up(-1000);
    end_case();

    begin_case("range_a_low");
    set_thresholds(-2.5, 5.5);
    power_up(-1000);
    end_case();

    begin_case("range_b_low");
    set_thresholds(5.5, -2.5);
    power_up(-1000);
    end_case();

    begin_case("range_a_high");
    set_thresholds(66.5, 60.5);
    power_up(-1000);
    end_case();

    begin_case("range_b_high");
    set_thresholds(60.5, 66.5);
    power_up(-1000);
    end_case();

    begin_case("inside_rails");
    set_thresholds(1.5, 62.5);
    power_up(-1000);
    end_case();

    // Decision just before the rising edge that samples it
    begin_case("decision_late");
    decision_ns = 4.8;
    set_thresholds(40.3, 36.6);
    power_up(-1000);
    decision_ns = 3.6;
    end_case();

    // One flip in every trial, which the majority must outvote
    begin_case("noise_flips");
    flips_on = 1'b1;
    flip_seed = 5;
    set_thresholds(29.4, 34.7);
    power_up(-1000);
    flips_on = 1'b0;
    end_case();

    // Chain offsets of 6 mV sigma and comparator offsets of 1 mV sigma about
    // the model's, with flips, each seed from reset
    for (int seed = 1; seed <= 100; seed++) begin
      int draw;
      draw = seed;
      begin_case($sformatf("random_%0d", seed));
      vin_offset = $dist_normal(draw, 0, 6000) * 1.0e-6;
      cmp_offset = model_offset + $dist_normal(draw, 0, 1000) * 1.0e-6;
      flips_on = 1'b1;
      flip_seed = 1000 + seed;
      power_up(-1000);
      flips_on = 1'b0;
      end_case();
    end

    // Requests during the power-up calibration are ignored: one in the wait,
    // one in search B.
    begin_case("request_at_power_up");
    set_thresholds(20.3, 26.8);
    power_up(-30);
    power_up(40);
    end_case();

    // The offset moves by 3 mV as the chip warms, and a request renews the
    // codes. A second request during it is ignored.
    begin_case("recal_after_drift");
    set_thresholds(30.2, 35.6);
    power_up(-1000);
    vin_offset = vin_offset + 3.0e-3;
    recalibrate(-1000);
    end_case();

    begin_case("recal_request_while_calibrating");
    set_thresholds(33.7, 28.1);
    power_up(-1000);
    vin_offset = vin_offset - 2.0e-3;
    recalibrate(10);
    end_case();

    // A request held high makes one calibration only, and its fall does
    // nothing.
    begin_case("recal_held");
    set_thresholds(12.6, 19.2);
    power_up(-1000);
    vin_offset = vin_offset + 1.5e-3;
    request_held = 1'b1;
    recalibrate(-1000);
    for (int n = 1; n <= 20; n++) begin
      next_cycle();
      check_hold(want_code, n);
    end
    request_held = 1'b0;
    recal = 1'b0;
    for (int n = 1; n <= 20; n++) begin
      next_cycle();
      check_hold(want_code, n);
    end
    end_case();

    // Override in operation, then back to the calibrated code
    begin_case("override");
    set_thresholds(44.1, 38.3);
    power_up(-1000);
    set_override(1'b1, 6'd5, 12);
    set_override(1'b0, 6'd5, 12);
    set_override(1'b1, 6'd63, 12);
    set_override(1'b0, 6'd63, 12);
    end_case();

    // Override held through the power-up calibration and a re-calibration:
    // the search owns the DAC, and trim follows the override from the cycle
    // after DONE.
    begin_case("override_during_calibration");
    set_thresholds(25.6, 21.2);
    override_code = 6'd50;
    override_en = 1'b1;
    override_expected = 1'b1;
    power_up(-1000);
    vin_offset = vin_offset - 2.5e-3;
    recalibrate(-1000);
    override_expected = 1'b0;
    set_override(1'b0, 6'd50, 12);
    end_case();

    // A change of output mode is a request, at either edge.
    begin_case("mode_change");
    set_thresholds(27.4, 33.9);
    power_up(-1000);
    vin_offset = vin_offset + 2.0e-3;
    by_mode = 1'b1;
    recalibrate(-1000);
    vin_offset = vin_offset - 4.0e-3;
    recalibrate(-1000);
    by_mode = 1'b0;
    end_case();

    // A change during search A or search B starts the calibration over.
    begin_case("mode_change_in_search_a");
    set_thresholds(36.2, 41.7);
    power_up(-1000);
    vin_offset = vin_offset + 1.0e-3;
    mode_change_in_schedule(10);
    end_case();

    begin_case("mode_change_in_search_b");
    set_thresholds(22.8, 18.5);
    power_up(-1000);
    vin_offset = vin_offset - 1.0e-3;
    mode_change_in_schedule(40);
    end_case();

    // A mode held high through reset shows one edge inside the first wait,
    // which leaves the power-up schedule as it is.
    begin_case("mode_high_at_reset");
    set_thresholds(31.3, 26.6);
    mux_mode = 1'b1;
    power_up(-1000);
    end_case();

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
