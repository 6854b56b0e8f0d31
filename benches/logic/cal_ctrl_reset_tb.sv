// Reset test of cal_ctrl: no output may be unknown once reset is asserted.
`timescale 1ns/1ps

module cal_ctrl_reset_tb;

  // DEVICE UNDER TEST
  logic       clk;
  logic       rst_n;
  logic       dec;
  logic       recal;
  logic       mux_mode;
  logic       override_en;
  logic [5:0] override_code;
  logic [5:0] trim;
  logic       cal;
  logic       swap;
  logic       cmp_en;
  logic       done;
  logic       range;
  logic [5:0] code_a;
  logic [5:0] code_b;

  cal_ctrl dut (.*);

  // SAMPLING
  int         seed = 11;
  int         samples = 0;
  int         unknowns = 0;
  logic [22:0] outputs;

  // One of 0, 1, X and Z
  function automatic logic any_level();
    case ($unsigned($random(seed)) % 4)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  task automatic scramble_inputs();
    dec = any_level();
    recal = any_level();
    mux_mode = any_level();
    override_en = any_level();
    for (int i = 0; i < 6; i++)
      override_code[i] = any_level();
  endtask

  // Icarus misreads $isunknown of a concatenation, so the outputs are
  // gathered into one vector first.
  task automatic sample(input string when);
    outputs = {code_b, code_a, range, done, cmp_en, swap, cal, trim};
    samples++;
    if ($isunknown(outputs)) begin
      unknowns++;
      if (unknowns <= 20)
        $display("UNKNOWN %s at %0.1f ns: code_b %b code_a %b range %b done %b cmp_en %b swap %b cal %b trim %b",
                 when, $realtime, code_b, code_a, range, done, cmp_en, swap, cal, trim);
    end
  endtask

  initial begin
    // EVERYTHING UNKNOWN
    clk = 1'bx;
    rst_n = 1'bx;
    dec = 1'bx;
    recal = 1'bx;
    mux_mode = 1'bx;
    override_en = 1'bx;
    override_code = 'x;
    #20;

    // CLOCK, RESET AND INPUTS TOGGLING AMONG 0, 1, X AND Z
    repeat (40) begin
      #2.5;
      clk = any_level();
      rst_n = any_level();
      scramble_inputs();
    end

    // RESET ASSERTED WITH THE CLOCK RUNNING AND THE INPUTS UNKNOWN
    clk = 1'b0;
    #2.5 rst_n = 1'b0;
    #0.5 sample("reset asserted");
    repeat (16) begin
      #2 clk = ~clk;
      scramble_inputs();
      #3 sample("reset held");
    end

    // RELEASE AFTER A FALLING EDGE, INPUTS UNKNOWN FOR 40 MORE CYCLES
    #2 clk = 1'b1;
    #5 clk = 1'b0;
    #1 rst_n = 1'b1;
    repeat (40) begin
      #4 clk = 1'b1;
      #1 sample("first cycles after release");
      scramble_inputs();
      #5 clk = 1'b0;
    end

    // IDLE INPUTS, DEC DRAWN AT RANDOM, THROUGH CALIBRATION AND HOLD
    recal = 1'b0;
    mux_mode = 1'b0;
    override_en = 1'b0;
    override_code = 6'd0;
    repeat (200) begin
      dec = $unsigned($random(seed)) % 2;
      #4 clk = 1'b1;
      #1 sample("calibration and hold");
      #5 clk = 1'b0;
    end

    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
