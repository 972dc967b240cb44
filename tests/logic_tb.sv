// Self-checking bench of the controller around the real-number converter model
//
// The controller (rtl/sar_ctrl.sv) runs inside orpsa_model with the analog blocks in real
// numbers, noise off. Run with +params=FILE (tests/cases/model_ideal.params) and +noise=0.
// Cases:
//   reset      no controller output unknown two cycles into reset (Icarus reset test)
//   calibrate  offsets set in the fine comparator; the trim code is the one the search must find
//              from the comparator's trim law, and the trip point left is within half a step
//   ramp       a rising ramp of half-LSB steps over the full scale and beyond: every code within
//              1 of the ideal, monotonic, none missing, both ends clipped to 0 and 255, never wrapped
//   reset mid-frame, TRIM_FORCE raised and released mid-frame: outputs and codes as stated
//   unresolved a coarse decision left open by a threshold exactly on X: no latch set, the code
//              within 1 of the ideal
//   both set   both latches of a coarse bit set near its threshold (a decision that beat the
//              lockout): the merge counts half the weight, the code within 1 of the ideal
// Prints "failures = N" and "reset_unknowns = N".

`timescale 1ns / 1ps

module logic_tb;

  real        vinp, vinn;
  logic       clk = 1'b0, rst_n = 1'b0, trim_force = 1'b0;
  logic [4:0] trim_in = 5'd0;
  logic [7:0] dout;
  logic       dvalid, cal_done;
  logic [4:0] trim_out;

  orpsa_model dut (.*);

  localparam real PERIOD = 1.0e3 / 240.0;  // ns
  localparam real VCM = 0.8;
  localparam real LSB = 1.6 / 256.0;

  int failures = 0, checks = 0, reset_unknowns = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // ---- clock, input, strobes -------------------------------------------------------------

  longint edges = 0;
  initial
    forever begin
      #(20.0 + edges * PERIOD / 2.0 - $realtime);
      clk = (edges % 2 == 0);
      edges++;
    end

  task automatic set_input(input real v);
    vinp = VCM + v / 2.0;
    vinn = VCM - v / 2.0;
  endtask

  // The next DVALID strobe; its code, read at the falling edge
  task automatic next_code(output int code);
    do @(negedge clk); while (dvalid !== 1'b1);
    code = (^dout === 1'bx) ? -1 : int'(dout);
  endtask

  // Hold v and return the code of the second conversion after the change (a whole track of v)
  task automatic convert_level(input real v, output int code);
    int first;
    next_code(first);
    set_input(v);
    next_code(first);
    next_code(code);
  endtask

  function automatic int ideal_code(input real v);
    int c;
    c = $floor(v / LSB + 128.0);
    return c < 0 ? 0 : (c > 255 ? 255 : c);
  endfunction

  function automatic int abs_int(input int v);
    return v < 0 ? -v : v;
  endfunction

  // ---- the fine comparator's trim law, as the model holds it ------------------------------

  function automatic real trip_at(input int code);
    if (code <= 16)
      return dut.fine_cmp.offset + dut.fine_cmp.trim_low * (16.0 - code) / 16.0;
    return dut.fine_cmp.offset + dut.fine_cmp.trim_high * (code - 16.0) / 15.0;
  endfunction

  // The search keeps a bit unless the majority decides 1 (trip point below the shorted input,
  // half a step up while CAL is high): the largest code whose CAL trip point is not below zero
  function automatic int expected_trim();
    int found;
    found = 0;
    for (int c = 0; c < 32; c++)
      if (trip_at(c) + dut.fine_cmp.half_step >= 0.0)
        found = c;
    return found;
  endfunction

  task automatic wait_calibrated(input string when);
    int cycles;
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < 12 * 12) begin
      @(posedge clk);
      cycles++;
    end
    check(cal_done === 1'b1, $sformatf("%s: CAL_DONE within twelve frames", when));
    // TRIM takes the last search decision at edge 1, one edge after CAL_DONE rises
    @(negedge clk);
  endtask

  task automatic check_trim(input string when, input bit in_range);
    int want;
    real left;
    want = expected_trim();
    check(trim_out === want[4:0], $sformatf("%s: trim code %0d, expected %0d (offset %0.2f mV)",
                                            when, trim_out, want, dut.fine_cmp.offset * 1e3));
    if (in_range) begin
      left = trip_at(int'(trim_out));
      check(left <= dut.fine_cmp.half_step * 1.000001 && left >= -dut.fine_cmp.half_step * 1.000001,
            $sformatf("%s: trip point after trim %0.3f mV, half step %0.3f mV", when, left * 1e3,
                      dut.fine_cmp.half_step * 1e3));
    end
  endtask

  task automatic reset_pulse(input real low_ns);
    rst_n = 1'b0;
    #(low_ns);
    rst_n = 1'b1;
  endtask

  // ---- cases -------------------------------------------------------------------------------

  task automatic case_reset_unknowns();
    logic [34:0] outputs;
    repeat (2) @(posedge clk);
    #(1.0);
    outputs = {dut.controller.sample, dut.controller.xfer, dut.controller.enc,
               dut.controller.enf, dut.controller.cal, dut.controller.rst_coarse,
               dut.controller.rst_fine, dut.controller.sel_coarse, dut.controller.sel_fine,
               dut.controller.trim, dout, dvalid, cal_done, trim_out};
    for (int i = 0; i < 35; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        reset_unknowns++;
    $display("unknown outputs after reset: %0d", reset_unknowns);
  endtask

  task automatic case_calibrate();
    real offsets[8] = '{0.0, 1.7e-3, -3.1e-3, 12.9e-3, -20.3e-3, 33.3e-3, -40.0e-3, 40.0e-3};
    foreach (offsets[i]) begin
      dut.fine_cmp.offset = offsets[i];
      reset_pulse(3.0 * PERIOD);
      check(cal_done === 1'b0, "CAL_DONE low after reset");
      wait_calibrated($sformatf("offset %0.1f mV", offsets[i] * 1e3));
      check_trim($sformatf("offset %0.1f mV", offsets[i] * 1e3), 1'b1);
    end
    // beyond the trim range the code saturates, never wraps
    dut.fine_cmp.offset = 60.0e-3;
    reset_pulse(3.0 * PERIOD);
    wait_calibrated("offset +60 mV");
    check(trim_out === 5'd31, $sformatf("offset +60 mV: trim code %0d, expected 31", trim_out));
    dut.fine_cmp.offset = -60.0e-3;
    reset_pulse(3.0 * PERIOD);
    wait_calibrated("offset -60 mV");
    check(trim_out === 5'd0, $sformatf("offset -60 mV: trim code %0d, expected 0", trim_out));
  endtask

  task automatic case_ramp();
    int code, previous, worst, seen[256];
    real v;
    foreach (seen[i]) seen[i] = 0;
    previous = -1;
    worst = 0;
    for (v = -0.84; v <= 0.84; v += LSB / 2.0) begin
      convert_level(v, code);
      if (code < 0) begin
        check(1'b0, $sformatf("ramp %0.4f V: DOUT unknown", v));
        continue;
      end
      seen[code]++;
      if (abs_int(code - ideal_code(v)) > worst)
        worst = abs_int(code - ideal_code(v));
      check(abs_int(code - ideal_code(v)) <= 1,
            $sformatf("ramp %0.4f V: code %0d, ideal %0d", v, code, ideal_code(v)));
      check(code >= previous, $sformatf("ramp %0.4f V: code %0d after %0d", v, code, previous));
      previous = code;
    end
    for (int c = 0; c < 256; c++)
      check(seen[c] > 0, $sformatf("ramp: code %0d missing", c));
    $display("ramp: largest difference from the ideal code %0d", worst);
    // far beyond both ends
    convert_level(1.2, code);
    check(code == 255, $sformatf("+1.2 V: code %0d, expected 255", code));
    convert_level(-1.2, code);
    check(code == 0, $sformatf("-1.2 V: code %0d, expected 0", code));
    convert_level(0.82, code);
    check(code == 255, $sformatf("+0.82 V: code %0d, expected 255", code));
    convert_level(-0.82, code);
    check(code == 0, $sformatf("-0.82 V: code %0d, expected 0", code));
  endtask

  task automatic case_reset_mid_frame();
    int code;
    real v;
    v = 0.3117;
    convert_level(v, code);
    // 5.3 cycles into a frame
    do @(posedge clk); while (dut.controller.sample !== 1'b0 || dut.controller.xfer !== 1'b1);
    #(3.3 * PERIOD);
    rst_n = 1'b0;
    #(2.0 * PERIOD);
    check(dvalid === 1'b0 && cal_done === 1'b0 && dut.controller.enc === 1'b0 &&
          dut.controller.enf === 1'b0, "reset mid-frame: strobes and enables low");
    rst_n = 1'b1;
    wait_calibrated("after a reset mid-frame");
    check_trim("after a reset mid-frame", 1'b1);
    convert_level(v, code);
    check(abs_int(code - ideal_code(v)) <= 1,
          $sformatf("after a reset mid-frame: code %0d, ideal %0d", code, ideal_code(v)));
  endtask

  task automatic case_trim_force();
    int code, strobes;
    real v;
    v = -0.2031;
    convert_level(v, code);
    trim_in = 5'd9;
    do @(posedge clk); while (dut.controller.xfer !== 1'b0);
    #(1.7 * PERIOD);
    trim_force = 1'b1;
    repeat (13) @(posedge clk);
    check(trim_out === 5'd9 && dut.controller.trim === 5'd9,
          $sformatf("TRIM_FORCE raised mid-frame: trim %0d, expected 9", trim_out));
    strobes = 0;
    repeat (3 * 12) begin
      @(negedge clk);
      if (dvalid === 1'b1) strobes++;
    end
    check(strobes == 3, $sformatf("TRIM_FORCE high: %0d conversions in three frames", strobes));
    // released mid-frame: a new search, then the searched code again
    do @(posedge clk); while (dut.controller.sample !== 1'b1);
    #(4.4 * PERIOD);
    trim_force = 1'b0;
    // synchronised, then taken at the frame's last edge
    strobes = 0;
    while (cal_done === 1'b1 && strobes < 15) begin
      @(posedge clk);
      strobes++;
    end
    #(0.1);
    check(cal_done === 1'b0, "TRIM_FORCE released: a new calibration starts within 15 cycles");
    wait_calibrated("after TRIM_FORCE fell");
    check_trim("after TRIM_FORCE fell", 1'b1);
    convert_level(v, code);
    check(abs_int(code - ideal_code(v)) <= 1,
          $sformatf("after TRIM_FORCE fell: code %0d, ideal %0d", code, ideal_code(v)));
  endtask

  // A decision left open: the coarse MSB's threshold placed exactly on the sampled X (its
  // comparator's trip point set to X once SAMPLE has fallen), so the StrongARM never resolves
  task automatic case_unresolved();
    int code;
    real v;
    v = 0.0021;
    convert_level(v, code);
    @(posedge dut.controller.sel_coarse[3]);
    #(1.0);
    dut.coarse_cmp.offset = dut.x_diff;
    @(negedge clk);
    @(posedge clk);
    #(0.1);
    check(dut.coarse_dac.bh[3] === 1'b0 && dut.coarse_dac.bl[3] === 1'b0,
          "threshold on X: the coarse MSB decision stayed open (no latch set)");
    dut.coarse_cmp.offset = 0.0;
    next_code(code);
    next_code(code);
    check(code >= 0 && abs_int(code - ideal_code(v)) <= 1,
          $sformatf("unresolved MSB: code %0d, ideal %0d", code, ideal_code(v)));
  endtask

  // Both latches of coarse bit 2 set, as a decision near metastability that beat the lockout
  // would leave them: the input puts X within 1 mV of bit 2's threshold; the DAC leaves the bit
  // in its sampling state and the merge must count half its weight
  task automatic case_both_set();
    int code, reference;
    real v;
    v = 0.4006;
    convert_level(v, reference);
    @(posedge dut.controller.sel_coarse[2]);
    @(negedge clk);
    #(1.5);
    check(dut.coarse_dac.bh[2] !== dut.coarse_dac.bl[2], "bit 2 decided before the forced set");
    dut.coarse_dac.bh[2] = 1'b1;
    dut.coarse_dac.bl[2] = 1'b1;
    next_code(code);
    check(code >= 0 && abs_int(code - ideal_code(v)) <= 1,
          $sformatf("both set in coarse bit 2: code %0d, ideal %0d", code, ideal_code(v)));
    next_code(code);
    check(code == reference, $sformatf("after both set: code %0d, before %0d", code, reference));
  endtask

  initial begin
    set_input(0.0);
    case_reset_unknowns();
    rst_n = 1'b1;
    wait_calibrated("first calibration");
    check_trim("first calibration", 1'b1);
    case_calibrate();
    dut.fine_cmp.offset = 7.3e-3;
    reset_pulse(3.0 * PERIOD);
    wait_calibrated("offset 7.3 mV");
    check_trim("offset 7.3 mV", 1'b1);
    case_ramp();
    case_reset_mid_frame();
    case_trim_force();
    case_unresolved();
    case_both_set();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
