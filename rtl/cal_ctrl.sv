// Offset calibration of the proberail chain by two swapped successive-approximation searches.
module cal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  input  logic       recal,          // request for a new calibration
  input  logic       mux_mode,       // output termination on; a change recalibrates
  input  logic       override_en,
  input  logic [5:0] override_code,  // not synchronized, stable before override_en rises
  output logic [5:0] trim,
  output logic       cal,
  output logic       swap,
  output logic       cmp_en,
  output logic       done,
  output logic       range,
  output logic [5:0] code_a,         // search A result, readout
  output logic [5:0] code_b          // search B result, readout
);

  // PARAMETERS
  // The reset synchronizer spends two of the 64 wait cycles.
  localparam logic [5:0] WAIT_LAST   = 6'd61;
  localparam logic [5:0] SETTLE_LAST = 6'd3;
  localparam logic [5:0] MID_CODE    = 6'd32;

  // A re-calibration finds the bias up, so it waits only four cycles before
  // the first trial, as long as the settle between the two searches.
  localparam logic [5:0] RECAL_START = WAIT_LAST - 6'd3;

  typedef enum logic [2:0] {
    WAIT,
    SEARCH_A,
    SETTLE,
    SEARCH_B,
    APPLY,
    HOLD
  } state_t;

  // RESET SYNCHRONIZER
  logic [1:0] reset_sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  // REQUEST SYNCHRONIZERS
  logic [2:0] recal_sync;     // two stages, then the previous value for the edge
  logic [2:0] mode_sync;
  logic [1:0] override_sync;
  logic       recal_request;
  logic       mode_change;
  logic       override_active;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      recal_sync    <= '0;
      mode_sync     <= '0;
      override_sync <= '0;
    end else begin
      recal_sync    <= {recal_sync[1:0], recal};
      mode_sync     <= {mode_sync[1:0], mux_mode};
      override_sync <= {override_sync[0], override_en};
    end
  end

  assign recal_request   = recal_sync[1] & ~recal_sync[2];
  assign override_active = override_sync[1];

  // A code found in one output mode is off in the other, so either edge of
  // mux_mode restarts the calibration from any state but the wait, which
  // still holds the first trial back. The registers start at zero, so a mode
  // held high through reset shows one edge, inside the first wait.
  assign mode_change = mode_sync[1] ^ mode_sync[2];

  // SEARCH STATE
  state_t     state;
  logic [5:0] count;      // wait, settle and apply cycles
  logic [1:0] phase;      // 0 settles the trial, 1 to 3 compare
  logic [5:0] trial_bit;  // one-hot, bit under test
  logic [1:0] votes;      // first two compares of the bit

  // BIT DECISION
  // DEC comes late in the cycle, so every register that it decides has its
  // next value worked out for both decisions, and DEC only selects between
  // them in cal_ctrl_select, which synthesis keeps as a module of its own so
  // that DEC is not merged back into the deeper logic.
  logic       majority_high;  // majority of three with the third compare high
  logic       majority_low;
  logic [5:0] result_high;
  logic [5:0] result_low;
  logic [5:0] mean;

  logic [5:0] trim_high, trim_low;
  logic [5:0] code_a_high, code_a_low;
  logic [5:0] code_b_high, code_b_low;
  logic [5:0] trim_next, code_a_next, code_b_next;

  assign majority_high = votes[0] | votes[1];
  assign majority_low  = votes[0] & votes[1];
  assign mean          = 6'(({1'b0, code_a} + {1'b0, code_b} + 7'd1) >> 1);

  // Search A keeps the trial bit on a low majority, search B on a high one.
  function automatic logic [5:0] decided(input logic majority, input logic search_b,
                                         input logic [5:0] code, input logic [5:0] bit_mask);
    logic keep;
    keep = search_b ? majority : ~majority;
    return keep ? code : (code & ~bit_mask);
  endfunction

  assign result_high = decided(majority_high, state == SEARCH_B, trim, trial_bit);
  assign result_low  = decided(majority_low, state == SEARCH_B, trim, trial_bit);

  // NEXT CODES FOR EITHER DECISION
  always_comb begin
    trim_high   = trim;
    trim_low    = trim;
    code_a_high = code_a;
    code_a_low  = code_a;
    code_b_high = code_b;
    code_b_low  = code_b;
    case (state)
      SEARCH_A, SEARCH_B: begin
        if (phase == 2'd3) begin
          if (!trial_bit[0]) begin
            trim_high = result_high | (trial_bit >> 1);
            trim_low  = result_low | (trial_bit >> 1);
          end else if (state == SEARCH_A) begin
            code_a_high = result_high;
            code_a_low  = result_low;
            trim_high   = MID_CODE;
            trim_low    = MID_CODE;
          end else begin
            code_b_high = result_high;
            code_b_low  = result_low;
          end
        end
      end

      APPLY: begin
        if (count == 6'd0) begin
          trim_high = mean;
          trim_low  = mean;
        end
      end

      HOLD: begin
        if (recal_request || mode_change) begin
          trim_high = MID_CODE;
          trim_low  = MID_CODE;
        end else begin
          trim_high = override_active ? override_code : mean;
          trim_low  = trim_high;
        end
      end

      default: ;
    endcase

    if (mode_change && state != WAIT) begin
      trim_high = MID_CODE;
      trim_low  = MID_CODE;
    end
  end

  // CODE REGISTERS
  cal_ctrl_select select (
    .dec     (dec),
    .if_high ({trim_high, code_a_high, code_b_high}),
    .if_low  ({trim_low, code_a_low, code_b_low}),
    .chosen  ({trim_next, code_a_next, code_b_next})
  );

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      trim   <= MID_CODE;
      code_a <= '0;
      code_b <= '0;
    end else begin
      trim   <= trim_next;
      code_a <= code_a_next;
      code_b <= code_b_next;
    end
  end

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state     <= WAIT;
      count     <= '0;
      phase     <= '0;
      trial_bit <= 6'b100000;
      votes     <= '0;
      cal       <= 1'b1;
      swap      <= 1'b0;
      cmp_en    <= 1'b0;
      done      <= 1'b0;
      range     <= 1'b0;
    end else if (mode_change && state != WAIT) begin
      state     <= WAIT;
      count     <= RECAL_START;
      phase     <= '0;
      trial_bit <= 6'b100000;
      cal       <= 1'b1;
      swap      <= 1'b0;
      cmp_en    <= 1'b0;
      done      <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          count <= count + 6'd1;
          if (count == WAIT_LAST) begin
            state  <= SEARCH_A;
            cmp_en <= 1'b1;
          end
        end

        SEARCH_A, SEARCH_B: begin
          phase <= phase + 2'd1;
          if (phase == 2'd1)
            votes[0] <= dec;
          if (phase == 2'd2)
            votes[1] <= dec;
          if (phase == 2'd3) begin
            if (!trial_bit[0]) begin
              trial_bit <= trial_bit >> 1;
            end else if (state == SEARCH_A) begin
              state     <= SETTLE;
              count     <= '0;
              trial_bit <= 6'b100000;
              swap      <= 1'b1;
            end else begin
              state  <= APPLY;
              count  <= '0;
              swap   <= 1'b0;
              cmp_en <= 1'b0;
            end
          end
        end

        SETTLE: begin
          count <= count + 6'd1;
          if (count == SETTLE_LAST)
            state <= SEARCH_B;
        end

        APPLY: begin
          count <= count + 6'd1;
          if (count == 6'd0) begin
            range <= (code_a == 6'd0) | (code_a == 6'd63) | (code_b == 6'd0) | (code_b == 6'd63);
          end else begin
            state <= HOLD;
            cal   <= 1'b0;
            done  <= 1'b1;
          end
        end

        HOLD: begin
          if (recal_request) begin
            state     <= WAIT;
            count     <= RECAL_START;
            trial_bit <= 6'b100000;
            cal       <= 1'b1;
            done      <= 1'b0;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
