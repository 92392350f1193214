// Gain calibration search
`timescale 1ns/1ps

module sieve_cal (
  input  logic       clk,
  input  logic       rstn,
  input  logic       trim_ovr,
  input  logic [5:0] trim_in,
  input  logic       cmp,
  output logic [5:0] trim,
  output logic       cal,
  output logic       pol,
  output logic       strobe_en,
  output logic       done,
  output logic       sat
);

  localparam logic [5:0] MID_CODE      = 6'd32;
  localparam logic [3:0] SETTLE_CYCLES = 4'd8;
  localparam logic [3:0] FINISH_CYCLES = 4'd4;

  typedef enum logic [2:0] {
    SETTLE   = 3'd0,
    SEARCH   = 3'd1,
    FINISH   = 3'd2,
    COMPLETE = 3'd3,
    OVERRIDE = 3'd4
  } state_t;

  logic       reset_meta, reset_sync;
  logic       override_meta, override_sync;
  state_t     state;
  logic [3:0] count;
  logic [5:0] trial;
  logic [5:0] code_a;

  // Synchronise reset release
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      reset_meta <= 1'b0;
      reset_sync <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_sync <= reset_meta;
    end
  end

  // The override synchroniser runs during reset, so trim_ovr is already
  // settled when the search would start.
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      override_meta <= 1'b0;
      override_sync <= 1'b0;
    end else begin
      override_meta <= trim_ovr;
      override_sync <= override_meta;
    end
  end

  // Decide the trial bit
  // With pol high the reference is reversed, so cmp = 0 means the gain is too high.
  logic       too_high;
  logic [5:0] decided;

  assign too_high = cmp ^ pol;
  assign decided  = too_high ? (trim & ~trial) : trim;

  // Average the two passes
  // Each pass returns a floor code c with its threshold in [c, c + 1), so its
  // estimate is c + 0.5. The trim is round((A + 0.5 + B + 0.5) / 2)
  // = floor((A + B + 1) / 2 + 1 / 2) = (A + B + 2) >> 1, with ties rounded up.
  // The result lies in 1..64, so only the top needs a clamp.
  logic [7:0] pass_sum;
  logic [6:0] pass_mean;
  logic [5:0] final_code;
  logic       final_sat;

  assign pass_sum   = {2'b00, code_a} + {2'b00, decided} + 8'd2;
  assign pass_mean  = pass_sum[7:1];
  assign final_code = pass_mean[6] ? 6'd63 : pass_mean[5:0];
  assign final_sat  = (code_a == 6'd0) || (code_a == 6'd63)
                   || (decided == 6'd0) || (decided == 6'd63);

  // Run the search
  always_ff @(posedge clk or negedge reset_sync) begin
    if (!reset_sync) begin
      state     <= SETTLE;
      count     <= 4'd0;
      trial     <= MID_CODE;
      code_a    <= 6'd0;
      trim      <= MID_CODE;
      cal       <= 1'b1;
      pol       <= 1'b0;
      strobe_en <= 1'b0;
      done      <= 1'b0;
      sat       <= 1'b0;
    end else if (override_sync) begin
      state     <= OVERRIDE;
      count     <= 4'd0;
      trial     <= MID_CODE;
      trim      <= trim_in;
      cal       <= 1'b0;
      pol       <= 1'b0;
      strobe_en <= 1'b0;
      done      <= 1'b1;
      sat       <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          count <= count + 4'd1;
          if (count == SETTLE_CYCLES - 4'd1) begin
            state <= SEARCH;
            count <= 4'd0;
          end
        end

        // Eight cycles settle the trial code, the ninth strobes the latch, and
        // its decision is taken at the following edge.
        SEARCH: begin
          count     <= count + 4'd1;
          strobe_en <= (count == SETTLE_CYCLES - 4'd1);
          if (count == SETTLE_CYCLES) begin
            count <= 4'd0;
            if (!trial[0]) begin
              trial <= trial >> 1;
              trim  <= decided | (trial >> 1);
            end else if (!pol) begin
              code_a <= decided;
              pol    <= 1'b1;
              trial  <= MID_CODE;
              trim   <= MID_CODE;
            end else begin
              state <= FINISH;
              trim  <= final_code;
              sat   <= final_sat;
              cal   <= 1'b0;
              pol   <= 1'b0;
            end
          end
        end

        // Hold DONE back while the trim DAC settles on the final code
        FINISH: begin
          count <= count + 4'd1;
          if (count == FINISH_CYCLES - 4'd1) begin
            state <= COMPLETE;
            done  <= 1'b1;
          end
        end

        COMPLETE: ;

        // Restart a full search when the override is released
        default: begin
          state     <= SETTLE;
          count     <= 4'd0;
          trial     <= MID_CODE;
          trim      <= MID_CODE;
          cal       <= 1'b1;
          pol       <= 1'b0;
          strobe_en <= 1'b0;
          done      <= 1'b0;
          sat       <= 1'b0;
        end
      endcase
    end
  end

endmodule
