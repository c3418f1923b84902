// ----------------------------------------------------------------------------
// tb_model_vref.sv  Model VREF at listed codes and temperatures
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_model_vref;

  real        vdd;
  real        temp;
  real        pad_trim;
  logic [5:0] code;
  logic [1:0] curv;
  real        vref, vref2, vref4, vref8, vref16, vref32;
  logic       cmp;

  restap_analog analog (
      .vdd     (vdd),
      .temp    (temp),
      .pad_trim(pad_trim),
      .code    (code),
      .half    (1'b0),
      .curv    (curv),
      .swap    (1'b0),
      .cmp_en  (1'b0),
      .strobe  (1'b0),
      .vref    (vref),
      .vref2   (vref2),
      .vref4   (vref4),
      .vref8   (vref8),
      .vref16  (vref16),
      .vref32  (vref32),
      .cmp     (cmp)
  );

  string parameters, points, out;
  int    input_file, output_file, fields, point_code, curv_code;
  real   point_temp;

  initial begin
    if (!$value$plusargs("parameters=%s", parameters) || !$value$plusargs("points=%s", points)
        || !$value$plusargs("out=%s", out) || !$value$plusargs("vdd=%f", vdd)
        || !$value$plusargs("curv=%d", curv_code))
      $fatal(1, "tb_model_vref: +parameters, +points, +out, +vdd and +curv are needed");
    if (curv_code < 0 || curv_code > 3) $fatal(1, "tb_model_vref: +curv=%0d is not a code of 0 to 3", curv_code);
    curv = curv_code[1:0];
    analog.load_parameters(parameters);

    // Supply up and the start-up delay over before the first point
    temp     = 27.0;
    pad_trim = 0.0;
    code     = 6'd32;
    #((analog.t_start + 1.0) * 1us);

    input_file = $fopen(points, "r");
    if (input_file == 0) $fatal(1, "tb_model_vref: cannot open %s", points);
    output_file = $fopen(out, "w");
    if (output_file == 0) $fatal(1, "tb_model_vref: cannot write %s", out);

    while (!$feof(input_file)) begin
      fields = $fscanf(input_file, "%d %f\n", point_code, point_temp);
      if (fields == -1) break;
      if (fields != 2) $fatal(1, "tb_model_vref: %s cannot be read", points);
      code = point_code[5:0];
      temp = point_temp;
      #1;
      $fdisplay(output_file, "%0d %0.1f %.9f", point_code, point_temp, vref);
    end
    $fclose(input_file);
    $fclose(output_file);
    $finish;
  end

endmodule
