// ----------------------------------------------------------------------------
// tb_reset.sv  Unknown outputs of the trim search after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_reset;

  localparam realtime PERIOD = 10us;

  // --------------------------------------------------------------------------
  // Three copies: clock running, stopped low, stopped high
  // --------------------------------------------------------------------------
  logic       clk       = 1'b0;
  logic       rst_n     = 1'b1;
  logic       trim_en   = 1'b1;
  logic [5:0] fuse      = 6'b101101;
  logic       fuse_half = 1'b1;
  logic       cmp       = 1'b1;

  always #(PERIOD / 2) clk = ~clk;

  logic [17:0] running, stopped_low, stopped_high;

  trim_search search_running (
      .clk      (clk),
      .rst_n    (rst_n),
      .trim_en  (trim_en),
      .fuse     (fuse),
      .fuse_half(fuse_half),
      .cmp      (cmp),
      .code     (running[5:0]),
      .half     (running[6]),
      .swap     (running[7]),
      .cmp_en   (running[8]),
      .trim_code(running[14:9]),
      .trim_half(running[15]),
      .trim_done(running[16]),
      .trim_fail(running[17])
  );

  trim_search search_stopped_low (
      .clk      (1'b0),
      .rst_n    (rst_n),
      .trim_en  (trim_en),
      .fuse     (fuse),
      .fuse_half(fuse_half),
      .cmp      (cmp),
      .code     (stopped_low[5:0]),
      .half     (stopped_low[6]),
      .swap     (stopped_low[7]),
      .cmp_en   (stopped_low[8]),
      .trim_code(stopped_low[14:9]),
      .trim_half(stopped_low[15]),
      .trim_done(stopped_low[16]),
      .trim_fail(stopped_low[17])
  );

  trim_search search_stopped_high (
      .clk      (1'b1),
      .rst_n    (rst_n),
      .trim_en  (trim_en),
      .fuse     (fuse),
      .fuse_half(fuse_half),
      .cmp      (cmp),
      .code     (stopped_high[5:0]),
      .half     (stopped_high[6]),
      .swap     (stopped_high[7]),
      .cmp_en   (stopped_high[8]),
      .trim_code(stopped_high[14:9]),
      .trim_half(stopped_high[15]),
      .trim_done(stopped_high[16]),
      .trim_fail(stopped_high[17])
  );

  // --------------------------------------------------------------------------
  // Count of output bits that are X or Z
  // --------------------------------------------------------------------------
  int unknown = 0;
  int samples = 0;

  function automatic int unknown_bits(input logic [17:0] outputs);
    unknown_bits = 0;
    foreach (outputs[bit_index])
      if ($isunknown(outputs[bit_index]))
        unknown_bits++;
  endfunction

  task automatic sample(input string moment);
    int counts[3];
    counts = '{unknown_bits(running), unknown_bits(stopped_low), unknown_bits(stopped_high)};
    samples++;
    unknown += counts[0] + counts[1] + counts[2];
    if (counts[0] + counts[1] + counts[2] > 0)
      $display("UNKNOWN %s: running %b, stopped low %b, stopped high %b", moment, running, stopped_low,
               stopped_high);
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  // RST_N falls from high, not from its start value, so that the reset is an
  // event in every simulator. Every other input is driven throughout.
  initial begin
    #(3 * PERIOD + 1us);
    $display("before any reset, unknown output bits: running %0d, stopped low %0d, stopped high %0d",
             unknown_bits(running), unknown_bits(stopped_low), unknown_bits(stopped_high));
    #1us;
    rst_n = 1'b0;
    #1us;
    sample("1 us into reset, TRIM_EN high");
    #(3 * PERIOD);
    sample("end of reset, TRIM_EN high");
    rst_n = 1'b1;
    #1us;
    sample("1 us after release, TRIM_EN high");
    repeat (20) begin
      @(posedge clk);
      #1us;
      cmp = ~cmp;
      sample("search after release, TRIM_EN high");
    end

    trim_en   = 1'b0;
    fuse      = 6'b010010;
    fuse_half = 1'b0;
    rst_n     = 1'b0;
    #1us;
    sample("1 us into reset, TRIM_EN low");
    #(3 * PERIOD);
    rst_n = 1'b1;
    #1us;
    sample("1 us after release, TRIM_EN low");
    repeat (3) begin
      @(posedge clk);
      #1us;
      sample("normal mode after release");
    end

    $display("unknown_outputs = %0d", unknown);
    $display("samples of 3 x 18 output bits: %0d", samples);
    $finish;
  end

endmodule
