// Offset calibration of the proberail chain by two swapped successive-approximation searches.
module cal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  input  logic       recal,          // request for a new calibration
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
  logic [1:0] override_sync;
  logic       recal_request;
  logic       override_active;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      recal_sync    <= '0;
      override_sync <= '0;
    end else begin
      recal_sync    <= {recal_sync[1:0], recal};
      override_sync <= {override_sync[0], override_en};
    end
  end

  assign recal_request   = recal_sync[1] & ~recal_sync[2];
  assign override_active = override_sync[1];

  // SEARCH STATE
  state_t     state;
  logic [5:0] count;      // wait, settle and apply cycles
  logic [1:0] phase;      // 0 settles the trial, 1 to 3 compare
  logic [5:0] trial_bit;  // one-hot, bit under test
  logic [1:0] votes;      // first two compares of the bit

  // BIT DECISION
  logic       majority;
  logic       keep;
  logic [5:0] result;
  logic [5:0] mean;

  assign majority = (votes[0] & votes[1]) | (votes[0] & dec) | (votes[1] & dec);
  assign keep     = (state == SEARCH_B) ? majority : ~majority;
  assign result   = keep ? trim : (trim & ~trial_bit);
  assign mean     = 6'(({1'b0, code_a} + {1'b0, code_b} + 7'd1) >> 1);

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state     <= WAIT;
      count     <= '0;
      phase     <= '0;
      trial_bit <= 6'b100000;
      votes     <= '0;
      code_a    <= '0;
      code_b    <= '0;
      trim      <= MID_CODE;
      cal       <= 1'b1;
      swap      <= 1'b0;
      cmp_en    <= 1'b0;
      done      <= 1'b0;
      range     <= 1'b0;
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
              trim      <= result | (trial_bit >> 1);
            end else if (state == SEARCH_A) begin
              state     <= SETTLE;
              code_a    <= result;
              count     <= '0;
              trial_bit <= 6'b100000;
              trim      <= MID_CODE;
              swap      <= 1'b1;
            end else begin
              state  <= APPLY;
              code_b <= result;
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
            trim  <= mean;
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
            trim      <= MID_CODE;
            cal       <= 1'b1;
            done      <= 1'b0;
          end else begin
            trim <= override_active ? override_code : mean;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
