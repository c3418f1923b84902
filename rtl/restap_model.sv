// ----------------------------------------------------------------------------
// restap_model.sv  Real-number model of the restap macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ============================================================================
// Analog part: core, buffer, taps and trim comparator
// ============================================================================

module restap_analog (
    input  real        vdd,
    input  real        temp,
    input  real        pad_trim,
    input  logic [5:0] code,
    input  logic       half,
    input  logic [1:0] curv,
    input  logic       swap,
    input  logic       cmp_en,
    input  logic       strobe,
    output real        vref,
    output real        vref2,
    output real        vref4,
    output real        vref8,
    output real        vref16,
    output real        vref32,
    output logic       cmp
);

  localparam real K_BOLTZMANN = 1.380649e-23;
  localparam real Q_ELECTRON  = 1.602176634e-19;
  localparam real T0          = 300.15;
  localparam real VDD_MIN     = 1.5;

  // Core: a and b put VBG(27 C, code 32, CURV 1) at 1.2150 V with zero slope
  // at 40 C, and curv_weight holds it within 0.3 mV from -40 to 125 C.
  real vg0           = 1.17;
  real veb_nom       = 0.70;
  real eta           = 4.0;
  real a             = 1.04768;
  real a_tc          = 0.0;
  real b             = 23.3401;
  real lsb           = 0.0019;
  real lsb_tc        = 0.0;

  // Curvature correction: weight at CURV 0 and 27 C, relative step of the
  // resistance per code, Q3's emitter resistance, and the level in VT
  real curv_weight   = 2.5;
  real curv_step     = 0.073;
  real curv_re       = 0.17;
  real curv_level    = -1.75;

  // Buffer, divider and comparator
  real buf_gain      = 1.0;
  real buf_curv      = 0.0;
  real buf_offset    = 0.0;
  real buf_offset_tc = 0.0;
  real line          = 0.0;
  real tap_err2      = 0.0;
  real tap_err4      = 0.0;
  real tap_err8      = 0.0;
  real tap_err16     = 0.0;
  real tap_err32     = 0.0;
  real cmp_offset    = 0.0;
  real t_start       = 15.0;

  // --------------------------------------------------------------------------
  // Equations
  // --------------------------------------------------------------------------
  real  kelvin, vt, veb, weight, vcurv, vbg, vref_on;
  logic started;

  assign kelvin  = temp + 273.15;
  assign vt      = K_BOLTZMANN * kelvin / Q_ELECTRON;
  assign veb     = vg0 - (vg0 - veb_nom) * kelvin / T0 - (eta - 1.0) * vt * $ln(kelvin / T0);

  // Correction current, VEB3 - VEB1 over R5, the CURV string and Q3's re
  assign weight  = curv_weight / (1.0 - curv_step * real'(curv) + curv_re * (kelvin / T0 - 1.0));
  assign vcurv   = weight * vt * ($ln(kelvin / T0) + curv_level);

  // Core output, scaled by the trim of Rout
  assign vbg     = (1.0 + lsb * (1.0 + lsb_tc * (temp - 27.0)) * (real'(code) + 0.5 * real'(half) - 32.0))
                   * (a * (1.0 + a_tc * (temp - 27.0)) * veb + b * vt + vcurv);

  // Buffer, whose tail follows the core's current less the correction's
  assign vref_on = buf_gain * vbg + buf_curv * vcurv + buf_offset + buf_offset_tc * (temp - 27.0)
                   + line * (vdd - 1.8);

  assign vref    = started ? vref_on : 0.0;
  assign vref2   = vref / 2.0  * (1.0 + tap_err2);
  assign vref4   = vref / 4.0  * (1.0 + tap_err4);
  assign vref8   = vref / 8.0  * (1.0 + tap_err8);
  assign vref16  = vref / 16.0 * (1.0 + tap_err16);
  assign vref32  = vref / 32.0 * (1.0 + tap_err32);

  // --------------------------------------------------------------------------
  // Start-up
  // --------------------------------------------------------------------------
  initial begin
    started = 1'b0;
    forever begin
      wait (vdd > VDD_MIN);
      fork
        #(t_start * 1us) started = 1'b1;
        wait (vdd <= VDD_MIN);
      join_any
      disable fork;
      wait (vdd <= VDD_MIN);
      started = 1'b0;
    end
  end

  // --------------------------------------------------------------------------
  // Comparator
  // --------------------------------------------------------------------------
  // The SR latch is held low while the comparator is off.
  always @(negedge strobe or negedge cmp_en)
    if (!cmp_en)
      cmp <= 1'b0;
    else if (swap)
      cmp <= pad_trim - vref + cmp_offset > 0.0;
    else
      cmp <= vref - pad_trim + cmp_offset > 0.0;

  // --------------------------------------------------------------------------
  // Parameter file
  // --------------------------------------------------------------------------
  // Returns 0 for a name that it doesn't know
  function automatic bit set_parameter(input string name, input real value);
    set_parameter = 1'b1;
    if      (name == "vg0")           vg0           = value;
    else if (name == "veb_nom")       veb_nom       = value;
    else if (name == "eta")           eta           = value;
    else if (name == "a")             a             = value;
    else if (name == "a_tc")          a_tc          = value;
    else if (name == "b")             b             = value;
    else if (name == "lsb")           lsb           = value;
    else if (name == "lsb_tc")        lsb_tc        = value;
    else if (name == "curv_weight")   curv_weight   = value;
    else if (name == "curv_step")     curv_step     = value;
    else if (name == "curv_re")       curv_re       = value;
    else if (name == "curv_level")    curv_level    = value;
    else if (name == "buf_gain")      buf_gain      = value;
    else if (name == "buf_curv")      buf_curv      = value;
    else if (name == "buf_offset")    buf_offset    = value;
    else if (name == "buf_offset_tc") buf_offset_tc = value;
    else if (name == "line")          line          = value;
    else if (name == "tap_err2")      tap_err2      = value;
    else if (name == "tap_err4")      tap_err4      = value;
    else if (name == "tap_err8")      tap_err8      = value;
    else if (name == "tap_err16")     tap_err16     = value;
    else if (name == "tap_err32")     tap_err32     = value;
    else if (name == "cmp_offset")    cmp_offset    = value;
    else if (name == "t_start")       t_start       = value;
    else                              set_parameter = 1'b0;
  endfunction

  // One "name value" pair a line. Blank lines and lines that start with #
  // are passed over.
  task automatic load_parameters(input string path);
    int    file;
    int    number;
    int    fields;
    string text;
    string name;
    string rest;
    real   value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "restap_analog: cannot open parameter file %s", path);

    number = 0;
    while ($fgets(text, file) != 0) begin
      number++;
      name   = "";
      rest   = "";
      fields = $sscanf(text, "%s %f %s", name, value, rest);
      if (fields <= 0 || name.substr(0, 0) == "#")
        continue;
      if (fields != 2)
        $fatal(1, "restap_analog: %s line %0d cannot be read: %s", path, number, text);

      if (!set_parameter(name, value))
        $fatal(1, "restap_analog: %s line %0d names no parameter: %s", path, number, name);
    end
    $fclose(file);
  endtask

endmodule

// ============================================================================
// Macro: analog part and trim search
// ============================================================================

module restap_model (
    input  real        vdd,
    input  real        temp,
    input  real        pad_trim,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_en,
    input  logic [5:0] fuse,
    input  logic       fuse_half,
    input  logic [1:0] curv,
    output real        vref,
    output real        vref2,
    output real        vref4,
    output real        vref8,
    output real        vref16,
    output real        vref32,
    output logic [5:0] trim_code,
    output logic       trim_half,
    output logic       trim_done,
    output logic       trim_fail,
    output logic       swap,
    output logic       cmp
);

  logic [5:0] code;
  logic       half;
  logic       cmp_en;

  restap_analog analog (
      .vdd     (vdd),
      .temp    (temp),
      .pad_trim(pad_trim),
      .code    (code),
      .half    (half),
      .curv    (curv),
      .swap    (swap),
      .cmp_en  (cmp_en),
      .strobe  (clk),
      .vref    (vref),
      .vref2   (vref2),
      .vref4   (vref4),
      .vref8   (vref8),
      .vref16  (vref16),
      .vref32  (vref32),
      .cmp     (cmp)
  );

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

endmodule
