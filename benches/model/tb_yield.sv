// ----------------------------------------------------------------------------
// tb_yield.sv  Trim search of model instances, VREF against temperature
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_yield;

  localparam real CLOCK_NS = 10000.0;
  localparam int  POINTS   = 12;

  real        vdd, temp, pad, pad_trim;
  logic       clk, rst_n, trim_en;
  logic [5:0] fuse;
  logic [1:0] curv;
  real        vref, vref2, vref4, vref8, vref16, vref32;
  logic [5:0] trim_code;
  logic       trim_half, trim_done, trim_fail, swap, cmp;

  restap_model dut (
      .vdd      (vdd),
      .temp     (temp),
      .pad_trim (pad_trim),
      .clk      (clk),
      .rst_n    (rst_n),
      .trim_en  (trim_en),
      .fuse     (fuse),
      .fuse_half(1'b0),
      .curv     (curv),
      .vref     (vref),
      .vref2    (vref2),
      .vref4    (vref4),
      .vref8    (vref8),
      .vref16   (vref16),
      .vref32   (vref32),
      .trim_code(trim_code),
      .trim_half(trim_half),
      .trim_done(trim_done),
      .trim_fail(trim_fail),
      .swap     (swap),
      .cmp      (cmp)
  );

  // Tester clock
  initial clk = 1'b0;
  always #(CLOCK_NS / 2.0) clk = ~clk;

  string instances, out, names[$], name;
  int    input_file, output_file, count, parameters, fields, index, cycles, curv_code;
  real   value, at27;

  initial begin
    if (!$value$plusargs("instances=%s", instances) || !$value$plusargs("out=%s", out)
        || !$value$plusargs("vdd=%f", vdd) || !$value$plusargs("pad=%f", pad)
        || !$value$plusargs("curv=%d", curv_code))
      $fatal(1, "tb_yield: +instances, +out, +vdd, +pad and +curv are needed");
    if (curv_code < 0 || curv_code > 3) $fatal(1, "tb_yield: +curv=%0d is not a code of 0 to 3", curv_code);
    curv = curv_code[1:0];
    input_file = $fopen(instances, "r");
    if (input_file == 0) $fatal(1, "tb_yield: cannot open %s", instances);
    output_file = $fopen(out, "w");
    if (output_file == 0) $fatal(1, "tb_yield: cannot write %s", out);
    if ($fscanf(input_file, "%d %d\n", count, parameters) != 2)
      $fatal(1, "tb_yield: %s has no count line", instances);
    for (int k = 0; k < parameters; k++) begin
      if ($fscanf(input_file, "%s", name) != 1) $fatal(1, "tb_yield: %s has no names", instances);
      names.push_back(name);
    end

    // Supply up, pad forced, start-up over
    temp     = 27.0;
    pad_trim = pad;
    fuse     = 6'd0;
    rst_n    = 1'b1;
    trim_en  = 1'b0;
    #((dut.analog.t_start + 1.0) * 1us);

    for (index = 0; index < count; index++) begin
      for (int k = 0; k < parameters; k++) begin
        if ($fscanf(input_file, "%f", value) != 1)
          $fatal(1, "tb_yield: instance %0d of %s can't be read", index, instances);
        if (!dut.analog.set_parameter(names[k], value))
          $fatal(1, "tb_yield: %s names no parameter of the model", names[k]);
      end

      // Search at 27 C: reset, then TRIM_EN
      temp = 27.0;
      @(posedge clk) rst_n = 1'b0;
      @(posedge clk) rst_n = 1'b1;
      trim_en = 1'b1;
      cycles  = 0;
      while (!trim_done && cycles < 40) begin
        @(posedge clk);
        cycles++;
      end
      if (!trim_done) $fatal(1, "tb_yield: instance %0d: TRIM_DONE never rose", index);
      @(negedge clk);
      if (dut.code !== trim_code || dut.half !== trim_half)
        $fatal(1, "tb_yield: instance %0d: the core does not run at the fused code and half bit", index);
      at27 = vref;

      // Found code held, -40 to 125 C
      $fwrite(output_file, "%0d %0d %.9f", trim_code, trim_fail, at27);
      for (int point = 0; point < POINTS; point++) begin
        temp = -40.0 + 15.0 * point;
        #1;
        $fwrite(output_file, " %.9f", vref);
      end
      $fwrite(output_file, "\n");
      temp = 27.0;
      @(posedge clk) trim_en = 1'b0;
    end
    $fclose(input_file);
    $fclose(output_file);
    $finish;
  end

endmodule
