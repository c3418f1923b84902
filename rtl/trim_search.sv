// ----------------------------------------------------------------------------
// trim_search.sv  Two-pass binary trim search
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_en,
    input  logic [5:0] fuse,
    input  logic       fuse_half,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       half,
    output logic       swap,
    output logic       cmp_en,
    output logic [5:0] trim_code,
    output logic       trim_half,
    output logic       trim_done,
    output logic       trim_fail
);

  typedef enum logic [1:0] {
    IDLE,
    SEARCH,
    DONE
  } state_t;

  state_t     state;
  logic       pass_b;
  logic [5:0] mask;
  logic [5:0] trial;
  logic [5:0] code_a;
  logic [5:0] code_b;

  // decision on the trial set at the previous edge
  logic       keep;
  logic [5:0] result;
  logic [6:0] sum;
  logic [5:0] average;
  logic [5:0] spread;
  logic       fail;

  assign keep    = pass_b ? cmp : ~cmp;
  assign result  = keep ? trial : (trial & ~mask);
  assign sum     = {1'b0, code_a} + {1'b0, result} + 7'd1;
  assign average = sum[6:1];
  assign spread  = (code_a > result) ? (code_a - result) : (result - code_a);
  assign fail    = (code_a == 6'd0) || (code_a == 6'd63) ||
                   (result == 6'd0) || (result == 6'd63) || (spread > 6'd4);

  // The core takes FUSE only in IDLE, so RST_N must be low at power-up, or CLK
  // must run for one period with TRIM_EN low, before VREF is used.
  // The half segment stays shorted through both passes because trim_half is
  // cleared at the start of pass A, and it goes in with the fused code in DONE.
  assign code = (state == IDLE) ? fuse : trial;
  assign half = (state == IDLE) ? fuse_half : trim_half;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      pass_b    <= 1'b0;
      mask      <= 6'd0;
      trial     <= 6'd0;
      code_a    <= 6'd0;
      code_b    <= 6'd0;
      swap      <= 1'b0;
      cmp_en    <= 1'b0;
      trim_code <= 6'd0;
      trim_half <= 1'b0;
      trim_done <= 1'b0;
      trim_fail <= 1'b0;
    end else if (!trim_en) begin
      state     <= IDLE;
      pass_b    <= 1'b0;
      swap      <= 1'b0;
      cmp_en    <= 1'b0;
      trim_done <= 1'b0;
      trim_fail <= 1'b0;
    end else begin
      case (state)

        // start of pass A
        IDLE: begin
          state     <= SEARCH;
          pass_b    <= 1'b0;
          mask      <= 6'b100000;
          trial     <= 6'b100000;
          swap      <= 1'b0;
          cmp_en    <= 1'b1;
          trim_code <= 6'd0;
          trim_half <= 1'b0;
          trim_done <= 1'b0;
          trim_fail <= 1'b0;
        end

        SEARCH: begin
          if (!mask[0]) begin
            mask  <= mask >> 1;
            trial <= result | (mask >> 1);

          // end of pass A, start of pass B
          end else if (!pass_b) begin
            code_a <= result;
            pass_b <= 1'b1;
            swap   <= 1'b1;
            mask   <= 6'b100000;
            trial  <= 6'b100000;

          // end of pass B
          end else begin
            state     <= DONE;
            code_b    <= result;
            trial     <= average;
            swap      <= 1'b0;
            cmp_en    <= 1'b0;
            trim_code <= average;
            trim_half <= sum[0];
            trim_done <= 1'b1;
            trim_fail <= fail;
          end
        end

        default: ;

      endcase
    end
  end

endmodule
