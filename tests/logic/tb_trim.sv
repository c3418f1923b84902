// ----------------------------------------------------------------------------
// tb_trim.sv  Self-checking bench of the trim search on the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_trim;

  localparam realtime PERIOD   = 10us;
  localparam int      LATENCY  = 13;
  localparam real     TESTER   = 1.2000;
  localparam real     MARGIN   = 0.01;
  localparam real     TOLERANCE = 1e-9;

  // --------------------------------------------------------------------------
  // Macro and its drive
  // --------------------------------------------------------------------------
  real        vdd       = 0.0;
  real        temp      = 27.0;
  real        pad_trim  = 0.0;
  logic       clk       = 1'b0;
  logic       rst_n     = 1'b1;
  logic       trim_en   = 1'b0;
  logic [5:0] fuse      = 6'd0;
  logic       fuse_half = 1'b0;
  logic       clock_on  = 1'b0;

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
      .fuse_half(fuse_half),
      .curv     (2'd1),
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

  always begin
    #(PERIOD / 2);
    if (clock_on)
      clk = ~clk;
  end

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  int checks   = 0;
  int failures = 0;

  task automatic check(input bit passed, input string what);
    checks++;
    if (!passed) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  // Next rising edge, outputs sampled 1 us after it
  task automatic next_cycle();
    @(posedge clk);
    #1us;
  endtask

  // --------------------------------------------------------------------------
  // VREF of every code, read from the model through FUSE and FUSE_HALF
  // --------------------------------------------------------------------------
  real vref_of[64];
  real vref_half_of[64];
  real step;

  // FUSE reaches the core at once, so the clock is held still here.
  task automatic read_codes(input string condition);
    bit held;
    held     = clock_on;
    clock_on = 1'b0;
    trim_en  = 1'b0;
    for (int code = 0; code < 64; code++) begin
      fuse      = code;
      fuse_half = 1'b0;
      #100;
      check(dut.code === fuse && dut.half === 1'b0,
            $sformatf("%s: core code %0d half %b with FUSE %0d, FUSE_HALF 0 and no clock", condition, dut.code,
                      dut.half, code));
      vref_of[code] = vref;

      fuse_half = 1'b1;
      #100;
      check(dut.code === fuse && dut.half === 1'b1,
            $sformatf("%s: core code %0d half %b with FUSE %0d, FUSE_HALF 1 and no clock", condition, dut.code,
                      dut.half, code));
      vref_half_of[code] = vref;

      check(vref_half_of[code] > vref_of[code],
            $sformatf("%s: VREF %.6f V at code %0d with the half segment is not above %.6f V without it", condition,
                      vref_half_of[code], code, vref_of[code]));
      if (code > 0)
        check(vref_of[code] > vref_half_of[code - 1],
              $sformatf("%s: VREF %.6f V at code %0d is not above %.6f V at code %0d with the half segment",
                        condition, vref_of[code], code, vref_half_of[code - 1], code - 1));
    end
    step = (vref_of[63] - vref_of[0]) / 63.0;
    for (int code = 0; code < 64; code++)
      check(vref_half_of[code] - vref_of[code] - 0.5 * step < TOLERANCE &&
            0.5 * step - vref_half_of[code] + vref_of[code] < TOLERANCE,
            $sformatf("%s: half segment adds %.6f mV at code %0d, half of the %.6f mV step", condition,
                      (vref_half_of[code] - vref_of[code]) * 1e3, code, step * 1e3));
    fuse      = 6'd0;
    fuse_half = 1'b0;
    clock_on  = held;
  endtask

  // VREF at a code, with or without the half segment
  function automatic real vref_at(input int code, input bit half);
    vref_at = half ? vref_half_of[code] : vref_of[code];
  endfunction

  // Largest code whose VREF, moved by shift, is below the target
  function automatic int last_below(input real target, input real shift);
    last_below = 0;
    for (int code = 0; code < 64; code++)
      if (vref_of[code] + shift < target)
        last_below = code;
  endfunction

  function automatic bit tap_agrees(input real tap, input real ratio, input real error);
    tap_agrees = tap > 0.0 && (tap - vref / ratio * (1.0 + error)) < TOLERANCE &&
                 (vref / ratio * (1.0 + error) - tap) < TOLERANCE;
  endfunction

  function automatic bit fails(input int pass_a, input int pass_b);
    int spread;
    spread = pass_a > pass_b ? pass_a - pass_b : pass_b - pass_a;
    fails  = pass_a == 0 || pass_a == 63 || pass_b == 0 || pass_b == 63 || spread > 4;
  endfunction

  // --------------------------------------------------------------------------
  // One search as the tester runs it
  // --------------------------------------------------------------------------
  // PAD_TRIM forced, TRIM_EN raised, RST_N released between clock edges.
  // FUSE_HALF is held high, so only the logic can short the half segment
  // during the search.
  task automatic start(input real target);
    pad_trim  = target;
    fuse_half = 1'b1;
    clock_on  = 1'b1;
    rst_n     = 1'b0;
    trim_en   = 1'b1;
    @(negedge clk);
    #1us;
    rst_n = 1'b1;
  endtask

  // Returns the number of rising edges from the release of RST_N to TRIM_DONE,
  // or 0 if TRIM_DONE did not rise within twice the latency.
  task automatic search(input real target, output int cycles);
    start(target);
    cycles = 0;
    for (int edge_count = 1; edge_count <= 2 * LATENCY; edge_count++) begin
      next_cycle();
      if (trim_done) begin
        cycles = edge_count;
        break;
      end
    end
  endtask

  // A search whose answer follows from the model's VREF and the offset.
  // VREF after the search, less the target, is left in trimmed_error.
  real trimmed_error;

  task automatic expect_search(input real target, input string label);
    int       cycles;
    int       pass_a, pass_b;
    bit [6:0] expected;
    bit       expected_fail;
    real      offset;
    int       swapped;

    offset        = dut.analog.cmp_offset;
    pass_a        = last_below(target, offset);
    pass_b        = last_below(target, -offset);
    expected      = pass_a + pass_b + 1;
    expected_fail = fails(pass_a, pass_b);

    start(target);
    check(dut.code === fuse && dut.half === fuse_half,
          $sformatf("%s: core code %0d half %b before the first edge, FUSE %0d FUSE_HALF %b", label, dut.code,
                    dut.half, fuse, fuse_half));
    cycles  = 0;
    swapped = 0;
    for (int edge_count = 1; edge_count <= 2 * LATENCY; edge_count++) begin
      next_cycle();
      if (trim_done) begin
        cycles = edge_count;
        break;
      end
      check(trim_code === 6'd0 && trim_half === 1'b0 && trim_fail === 1'b0,
            $sformatf("%s: TRIM_CODE %0d TRIM_HALF %b TRIM_FAIL %b before TRIM_DONE", label, trim_code, trim_half,
                      trim_fail));
      check(dut.half === 1'b0, $sformatf("%s: half segment %b in the search, edge %0d", label, dut.half, edge_count));
      if (swap)
        swapped++;
    end

    check(cycles == LATENCY, $sformatf("%s: TRIM_DONE after %0d edges, expected %0d", label, cycles, LATENCY));
    check(swapped == 6, $sformatf("%s: SWAP high for %0d decisions, expected 6", label, swapped));
    check({trim_code, trim_half} === expected,
          $sformatf("%s: TRIM_CODE %0d TRIM_HALF %b, not %0d half LSB (A %0d, B %0d, target %.6f V, offset %.2f mV)",
                    label, trim_code, trim_half, expected, pass_a, pass_b, target, offset * 1e3));
    check(trim_fail === expected_fail,
          $sformatf("%s: TRIM_FAIL %b, expected %b (A %0d, B %0d)", label, trim_fail, expected_fail, pass_a, pass_b));
    check(swap === 1'b0, $sformatf("%s: SWAP %b after the search", label, swap));
    check(dut.code === trim_code && dut.half === trim_half,
          $sformatf("%s: core code %0d half %b after the search, TRIM_CODE %0d TRIM_HALF %b", label, dut.code,
                    dut.half, trim_code, trim_half));

    trimmed_error = vref - target;
    if (!$isunknown({trim_code, trim_half}))
      check(vref == vref_at(trim_code, trim_half),
            $sformatf("%s: VREF %.6f V after the search, %.6f V at TRIM_CODE %0d TRIM_HALF %b", label, vref,
                      vref_at(trim_code, trim_half), trim_code, trim_half));

    // Within half an LSB of the pad for an offset below one LSB, unless a pass clips
    if (offset < step && -offset < step && pass_a > 0 && pass_a < 63 && pass_b > 0 && pass_b < 63)
      check(trimmed_error <= 0.5 * step + TOLERANCE && -trimmed_error <= 0.5 * step + TOLERANCE,
            $sformatf("%s: VREF %.6f V after the search is %.3f LSB from PAD_TRIM %.6f V (offset %.2f LSB)", label,
                      vref, trimmed_error / step, target, offset / step));

    trim_en = 1'b0;
    next_cycle();
    check(trim_done === 1'b0 && trim_fail === 1'b0,
          $sformatf("%s: TRIM_DONE %b TRIM_FAIL %b one edge after TRIM_EN fell", label, trim_done, trim_fail));
  endtask

  // A search that must end with TRIM_FAIL
  task automatic expect_failure(input real target, input string label);
    int cycles;
    search(target, cycles);
    check(cycles == LATENCY, $sformatf("%s: TRIM_DONE after %0d edges, expected %0d", label, cycles, LATENCY));
    check(trim_fail === 1'b1, $sformatf("%s: TRIM_FAIL %b with TRIM_CODE %0d", label, trim_fail, trim_code));
    trim_en = 1'b0;
    next_cycle();
    check(trim_done === 1'b0 && trim_fail === 1'b0,
          $sformatf("%s: TRIM_DONE %b TRIM_FAIL %b one edge after TRIM_EN fell", label, trim_done, trim_fail));
  endtask

  // State right after an abort: no flag, no code, core back on FUSE
  task automatic expect_cleared(input string label);
    check(trim_done === 1'b0 && trim_fail === 1'b0,
          $sformatf("%s: TRIM_DONE %b TRIM_FAIL %b", label, trim_done, trim_fail));
    check(swap === 1'b0, $sformatf("%s: SWAP %b", label, swap));
    check(dut.code === fuse && dut.half === fuse_half,
          $sformatf("%s: core code %0d half %b with FUSE %0d FUSE_HALF %b", label, dut.code, dut.half, fuse,
                    fuse_half));
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------
  string parameters;
  int    cycles;
  real   error_sum;
  int    near_ends[4]   = '{1, 2, 61, 62};
  real   offsets_lsb[7] = '{0.0, 0.3, -0.3, 0.7, -0.7, 1.2, -1.2};

  initial begin
    $timeformat(-6, 1, " us", 0);
    if ($value$plusargs("parameters=%s", parameters))
      dut.analog.load_parameters(parameters);

    // start-up, RST_N low from the first microsecond
    #1us;
    rst_n = 1'b0;
    check(vref == 0.0, $sformatf("VREF %.6f V with no supply", vref));
    vdd = 1.8;
    #(dut.analog.t_start * 1us - 1us);
    check(vref == 0.0, $sformatf("VREF %.6f V 1 us before the start-up time", vref));
    #2us;
    check(vref > 1.0, $sformatf("VREF %.6f V 1 us after the start-up time", vref));
    vdd = 1.4;
    #1us;
    check(vref == 0.0, $sformatf("VREF %.6f V with VDD at 1.4 V", vref));
    vdd = 1.8;
    #(dut.analog.t_start * 1us + 1us);
    check(vref > 1.0, $sformatf("VREF %.6f V after a second start-up", vref));

    // reset released with the clock stopped
    rst_n = 1'b1;
    read_codes("27 C, 1.8 V");

    // taps
    check(tap_agrees(vref2, 2.0, dut.analog.tap_err2), $sformatf("VREF2 %.6f V at VREF %.6f V", vref2, vref));
    check(tap_agrees(vref4, 4.0, dut.analog.tap_err4), $sformatf("VREF4 %.6f V at VREF %.6f V", vref4, vref));
    check(tap_agrees(vref8, 8.0, dut.analog.tap_err8), $sformatf("VREF8 %.6f V at VREF %.6f V", vref8, vref));
    check(tap_agrees(vref16, 16.0, dut.analog.tap_err16), $sformatf("VREF16 %.6f V at VREF %.6f V", vref16, vref));
    check(tap_agrees(vref32, 32.0, dut.analog.tap_err32), $sformatf("VREF32 %.6f V at VREF %.6f V", vref32, vref));

    // the tester's target
    expect_search(TESTER, $sformatf("tester target %.4f V", TESTER));

    // every code boundary, just above and just below each step
    for (int code = 0; code < 64; code++) begin
      expect_search(vref_of[code] + MARGIN * step, $sformatf("just above code %0d", code));
      expect_search(vref_of[code] - MARGIN * step, $sformatf("just below code %0d", code));
    end

    // ends of the range
    for (int code = 0; code < 4; code++)
      expect_search(vref_of[code] + 0.5 * step, $sformatf("mid-step above code %0d", code));
    for (int code = 60; code < 64; code++)
      expect_search(vref_of[code] + 0.5 * step, $sformatf("mid-step above code %0d", code));
    expect_search(vref_of[0] - 5.0 * step, "target 5 LSB below code 0");
    expect_search(vref_of[63] + 5.0 * step, "target 5 LSB above code 63");

    // comparator offsets of both signs up to 3 mV
    for (int millivolts = -6; millivolts <= 6; millivolts++) begin
      if (millivolts == 0)
        continue;
      dut.analog.cmp_offset = millivolts * 0.5e-3;
      expect_search(TESTER, $sformatf("tester target, offset %.1f mV", millivolts * 0.5));
      expect_search(vref_of[31] + 0.5 * step, $sformatf("mid-step above code 31, offset %.1f mV", millivolts * 0.5));
      expect_search(vref_of[20] + MARGIN * step, $sformatf("just above code 20, offset %.1f mV", millivolts * 0.5));
      foreach (near_ends[index])
        expect_search(vref_of[near_ends[index]] + 0.5 * step,
                      $sformatf("mid-step above code %0d, offset %.1f mV", near_ends[index], millivolts * 0.5));
    end

    // offsets beyond the comparator's limit, which part A from B by 3 to 7 codes
    for (int millivolts = 8; millivolts <= 16; millivolts++) begin
      dut.analog.cmp_offset = millivolts * 0.5e-3;
      expect_search(TESTER, $sformatf("tester target, offset %.1f mV", millivolts * 0.5));
      dut.analog.cmp_offset = -millivolts * 0.5e-3;
      expect_search(vref_of[40] + 0.5 * step, $sformatf("mid-step above code 40, offset %.1f mV", -millivolts * 0.5));
    end

    // offsets in LSB over 40 targets, ten evenly spaced points in each step,
    // each sweep's mean error within 0.1 LSB
    foreach (offsets_lsb[index]) begin
      error_sum             = 0.0;
      dut.analog.cmp_offset = offsets_lsb[index] * step;
      for (int target = 0; target < 40; target++) begin
        expect_search(vref_of[12 + target] + ((target % 10) + 0.5) / 10.0 * step,
                      $sformatf("sweep point %0d, offset %.1f LSB", target, offsets_lsb[index]));
        error_sum += trimmed_error;
      end
      check(error_sum / 40.0 <= 0.1 * step && -error_sum / 40.0 <= 0.1 * step,
            $sformatf("sweep with offset %.1f LSB: mean error %.3f LSB", offsets_lsb[index], error_sum / 40.0 / step));
    end
    dut.analog.cmp_offset = 0.0;

    // PAD_TRIM floating: held at 0 V, or pulled to VDD
    expect_failure(0.0, "PAD_TRIM floating at 0 V");
    expect_failure(vdd, "PAD_TRIM floating at VDD");

    // comparator stuck
    force dut.cmp = 1'b1;
    expect_failure(TESTER, "comparator stuck high");
    check(trim_code === 6'd32 && trim_half === 1'b0,
          $sformatf("comparator stuck high: TRIM_CODE %0d TRIM_HALF %b, expected 32 and 0 (A 0, B 63)", trim_code,
                    trim_half));
    force dut.cmp = 1'b0;
    expect_failure(TESTER, "comparator stuck low");
    check(trim_code === 6'd32 && trim_half === 1'b0,
          $sformatf("comparator stuck low: TRIM_CODE %0d TRIM_HALF %b, expected 32 and 0 (A 63, B 0)", trim_code,
                    trim_half));
    release dut.cmp;

    // swap switches that never swap
    force dut.analog.swap = 1'b0;
    for (int millivolts = -6; millivolts <= 6; millivolts += 3) begin
      dut.analog.cmp_offset = millivolts * 0.5e-3;
      expect_failure(TESTER, $sformatf("swap never swaps, offset %.1f mV", millivolts * 0.5));
      expect_failure(vref_of[10] + 0.5 * step, $sformatf("swap never swaps, code 10, offset %.1f mV", millivolts * 0.5));
      expect_failure(vref_of[50] + 0.5 * step, $sformatf("swap never swaps, code 50, offset %.1f mV", millivolts * 0.5));
    end
    force dut.analog.swap = 1'b1;
    expect_failure(TESTER, "swap stuck swapped");
    release dut.analog.swap;
    dut.analog.cmp_offset = 0.0;

    // RST_N dropped in pass A and in pass B
    for (int abort = 3; abort <= 11; abort += 4) begin
      start(vref_of[40] + 0.5 * step);
      repeat (abort) next_cycle();
      rst_n = 1'b0;
      #1us;
      expect_cleared($sformatf("RST_N dropped after %0d edges", abort));
      check(trim_code === 6'd0 && trim_half === 1'b0,
            $sformatf("RST_N dropped after %0d edges: TRIM_CODE %0d TRIM_HALF %b", abort, trim_code, trim_half));
      expect_search(vref_of[12] + 0.5 * step, $sformatf("search after RST_N dropped at edge %0d", abort));
    end

    // TRIM_EN dropped in pass A and in pass B, then raised with no reset
    for (int abort = 3; abort <= 11; abort += 4) begin
      start(vref_of[40] + 0.5 * step);
      repeat (abort) next_cycle();
      trim_en = 1'b0;
      next_cycle();
      expect_cleared($sformatf("TRIM_EN dropped after %0d edges", abort));
      pad_trim = vref_of[25] + 0.5 * step;
      trim_en  = 1'b1;
      cycles   = 0;
      for (int edge_count = 1; edge_count <= 2 * LATENCY; edge_count++) begin
        next_cycle();
        if (trim_done) begin
          cycles = edge_count;
          break;
        end
        check(trim_code === 6'd0 && trim_half === 1'b0 && trim_fail === 1'b0,
              $sformatf("restart after TRIM_EN at edge %0d: TRIM_CODE %0d TRIM_HALF %b TRIM_FAIL %b before TRIM_DONE",
                        abort, trim_code, trim_half, trim_fail));
        check(dut.half === 1'b0,
              $sformatf("restart after TRIM_EN at edge %0d: half segment %b in the search", abort, dut.half));
      end
      check(cycles == LATENCY, $sformatf("restart after TRIM_EN at edge %0d: TRIM_DONE after %0d edges", abort,
                                         cycles));
      check(trim_code === 6'd25 && trim_half === 1'b1 && trim_fail === 1'b0,
            $sformatf("restart after TRIM_EN at edge %0d: TRIM_CODE %0d TRIM_HALF %b TRIM_FAIL %b, expected 25, 1, 0",
                      abort, trim_code, trim_half, trim_fail));
      check(dut.half === 1'b1,
            $sformatf("restart after TRIM_EN at edge %0d: half segment %b after the search", abort, dut.half));
      trim_en = 1'b0;
      next_cycle();
    end

    // a failed search, then a good one
    expect_failure(0.0, "failed search before a restart");
    expect_cleared("TRIM_EN dropped after a failed search");
    expect_search(TESTER, "search after a failed one");

    // FUSE in normal mode after a search, clock stopped
    clock_on = 1'b0;
    for (int code = 0; code < 64; code += 7) begin
      fuse      = code;
      fuse_half = code[0];
      #100;
      check(dut.code === fuse && dut.half === fuse_half && vref == vref_at(code, code[0]),
            $sformatf("normal mode: core code %0d half %b, VREF %.6f V with FUSE %0d FUSE_HALF %b", dut.code, dut.half,
                      vref, code, fuse_half));
    end

    // supply and temperature ends, with the line regulation at its 0.5 mV
    // limit so that the codes move with VDD too
    dut.analog.line = 0.5e-3 / 0.36;
    for (int corner = 0; corner < 4; corner++) begin
      temp = corner[0] ? 125.0 : -40.0;
      vdd  = corner[1] ? 1.98 : 1.62;
      read_codes($sformatf("%.0f C, %.2f V", temp, vdd));
      expect_search(TESTER, $sformatf("tester target at %.0f C, %.2f V", temp, vdd));
      for (int code = 5; code < 64; code += 29) begin
        expect_search(vref_of[code] + MARGIN * step, $sformatf("just above code %0d at %.0f C, %.2f V", code, temp, vdd));
        expect_search(vref_of[code] - MARGIN * step, $sformatf("just below code %0d at %.0f C, %.2f V", code, temp, vdd));
      end
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // The whole run needs 82 ms of simulated time.
  initial begin
    #200ms;
    $fatal(1, "tb_trim: time-out after 200 ms of simulated time");
  end

endmodule
