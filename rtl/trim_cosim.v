// ----------------------------------------------------------------------------
// trim_cosim.v  Co-simulation wrapper of the trim search
// ----------------------------------------------------------------------------
// ngspice's Verilator bridge can reorder the ports of a module, so the search
// is seen through one input and one output vector. The first pin of each
// vector in the A-device list is the most significant bit.

`timescale 1ns / 1ps

module trim_cosim (
    input  wire [10:0] in,
    output wire [29:0] out
);

  wire       clk, rst_n, trim_en, fuse_half, cmp;
  wire [5:0] fuse;
  wire [5:0] code, trim_code;
  wire       half, swap, cmp_en, trim_half, trim_done, trim_fail;

  assign {clk, rst_n, trim_en, fuse, fuse_half, cmp} = in;

  trim_search search (
      .clk      (clk),
      .rst_n    (rst_n),
      .trim_en  (trim_en),
      .fuse     (fuse),
      .fuse_half(fuse_half),
      .cmp      (cmp),
      .code     (code),
      .half     (half),
      .swap     (swap),
      .cmp_en   (cmp_en),
      .trim_code(trim_code),
      .trim_half(trim_half),
      .trim_done(trim_done),
      .trim_fail(trim_fail)
  );

  // Pass results, read by the trim testbench only
  assign out = {code, half, swap, cmp_en, trim_code, trim_half, trim_done, trim_fail, search.code_a,
                search.code_b};

endmodule
