// Self-checking testbench of sar_ctrl with a behavioural CDAC latch and comparator model

`timescale 1ps / 1ps
`default_nettype none

module ctrl_tb;

  localparam int HALF     = 2083;
  localparam int PERIOD   = 2 * HALF;
  localparam int LOOK     = 1000;
  localparam int T_DECIDE = 900;
  localparam int T_CLEAR  = 300;

  // Decision codes of the model. LOW_XH: BL set, BH reads X. HIGH_ZL: BH set, BL reads Z.
  localparam int LOW = 0, HIGH = 1, NONE = 2, BOTH = 3, LOW_XH = 4, HIGH_ZL = 5;
  // Fifth decision and votes
  localparam int DEC_X = 2, DEC_Z = 3;

  typedef enum int {FRAME_NONE, CONVERT, TRACK, SEARCH} kind_t;

  // DUT
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [4:0] trim_in = 5'd0;
  logic       trim_force = 1'b0;
  logic [3:0] coarse_high = 4'd0, coarse_low = 4'd0, fine_high = 4'd0, fine_low = 4'd0;
  logic       fine_decision = 1'b0;
  logic       sample, xfer, enc, enf, cal, rst_coarse, rst_fine, dvalid, cal_done;
  logic [3:0] sel_coarse, sel_fine;
  logic [4:0] trim, trim_out;
  logic [7:0] dout;

  sar_ctrl dut (
      .clk, .rst_n, .trim_in, .trim_force, .coarse_high, .coarse_low, .fine_high,
      .fine_low, .fine_decision, .sample, .xfer, .enc, .enf, .cal, .rst_coarse, .rst_fine,
      .sel_coarse, .sel_fine, .trim, .dout, .dvalid, .cal_done, .trim_out
  );

  always #(HALF) clk = ~clk;

  // Bookkeeping
  int passed = 0, failed = 0, unknowns_after_reset = 0;

  task automatic check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // Analog model: plans for the conversion in progress
  int plan_coarse [4];
  int plan_fine [4];
  int plan_fifth;

  // Calibration comparator: offset and step in uV, or a vote pattern per trim bit
  bit cal_by_pattern = 1'b0;
  int offset_uv = 0, step_uv = 3500, noise_uv = 0;
  int pattern [5][5];
  int search_bit_now = 4;
  int vote_index = 0;
  int frame_votes [5];
  int unsigned lcg = 32'd12345;

  function automatic logic decision_logic(input int code);
    case (code)
      0:       return 1'b0;
      1:       return 1'b1;
      DEC_X:   return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  function automatic int next_noise();
    lcg = lcg * 32'd1103515245 + 32'd12345;
    if (noise_uv == 0)
      return 0;
    return int'((lcg >> 8) % (2 * noise_uv + 1)) - noise_uv;
  endfunction

  function automatic int cal_vote(input logic [4:0] code);
    int level;
    if (cal_by_pattern)
      return pattern[search_bit_now][vote_index];
    level = 2 * offset_uv + step_uv * (2 * int'(code) - 31) + 2 * next_noise();
    return (level > 0) ? 1 : 0;
  endfunction

  function automatic int one_hot_index(input logic [3:0] select);
    case (select)
      4'b1000: return 3;
      4'b0100: return 2;
      4'b0010: return 1;
      4'b0001: return 0;
      default: return -1;
    endcase
  endfunction

  task automatic set_latch(inout logic [3:0] high, inout logic [3:0] low, input int k,
                           input int code);
    case (code)
      LOW:     low[k] = 1'b1;
      HIGH:    high[k] = 1'b1;
      BOTH:    begin high[k] = 1'b1; low[k] = 1'b1; end
      LOW_XH:  begin high[k] = 1'bx; low[k] = 1'b1; end
      HIGH_ZL: begin high[k] = 1'b1; low[k] = 1'bz; end
      default: ;
    endcase
  endtask

  // Coarse comparator and bit latches
  always @(negedge clk)
    if (enc === 1'b1) begin : coarse_fire
      int k, code;
      k = one_hot_index(sel_coarse);
      if (k >= 0) begin
        code = plan_coarse[k];
        #(T_DECIDE);
        if (!clk && sel_coarse[k] === 1'b1 && rst_coarse === 1'b0)
          set_latch(coarse_high, coarse_low, k, code);
      end
    end

  // Fine comparator, its SR latch (DEC) and bit latches
  always @(negedge clk)
    if (enf === 1'b1) begin : fine_fire
      int k, code;
      if (cal === 1'b1) begin
        code = cal_vote(trim);
        if (vote_index < 5)
          frame_votes[vote_index] = code;
        vote_index++;
        #(T_DECIDE);
        fine_decision = decision_logic(code);
      end else begin
        k = one_hot_index(sel_fine);
        if (k >= 0) begin
          code = plan_fine[k];
          #(T_DECIDE);
          if (!clk && sel_fine[k] === 1'b1 && rst_fine === 1'b0)
            set_latch(fine_high, fine_low, k, code);
          if (code == LOW || code == LOW_XH)
            fine_decision = 1'b0;
          else if (code != NONE)
            fine_decision = 1'b1;
        end else begin
          code = plan_fifth;
          #(T_DECIDE);
          fine_decision = decision_logic(code);
        end
      end
    end

  // The resets return their array's latches to the sampling state
  always @(rst_coarse)
    if (rst_coarse === 1'b1) begin
      #(T_CLEAR);
      if (rst_coarse === 1'b1) begin
        coarse_high = 4'd0;
        coarse_low  = 4'd0;
      end
    end

  always @(rst_fine)
    if (rst_fine === 1'b1) begin
      #(T_CLEAR);
      if (rst_fine === 1'b1) begin
        fine_high = 4'd0;
        fine_low  = 4'd0;
      end
    end

  // Outputs change only on their own clock edge (posedge; XFER falls on negedge)
  int   edge_errors = 0;
  bit   watching = 1'b0;
  time  reset_fell_at = 0;

  function automatic bit at_posedge();
    return ($time % HALF == 0) && (($time / HALF) % 2 == 1);
  endfunction

  function automatic bit at_negedge();
    return ($time % HALF == 0) && (($time / HALF) % 2 == 0);
  endfunction

  always @(sample or enc or enf or cal or rst_coarse or rst_fine or sel_coarse or sel_fine or trim
           or trim_out or dout or dvalid or cal_done)
    if (watching && !at_posedge() && $time != reset_fell_at) begin
      edge_errors++;
      $display("FAIL at %0t ps: an output changed off the rising edge", $time);
    end

  always @(xfer)
    if (watching && $time != reset_fell_at
        && !((xfer === 1'b1 && at_posedge()) || (xfer === 1'b0 && at_negedge()))) begin
      edge_errors++;
      $display("FAIL at %0t ps: XFER changed off its edge", $time);
    end

  // Gated-clock activity
  int pulses_search = 0, pulses_coarse = 0, pulses_fine = 0, pulses_dout = 0;
  always @(posedge dut.clk_search) pulses_search++;
  always @(posedge dut.clk_coarse) pulses_coarse++;
  always @(posedge dut.clk_fine)   pulses_fine++;
  always @(posedge dut.clk_dout)   pulses_dout++;

  // Reference merge, in real numbers
  function automatic real bit_value(input int code);
    case (code)
      LOW, LOW_XH:           return 0.0;
      HIGH, HIGH_ZL:         return 1.0;
      default:               return 0.5;
    endcase
  endfunction

  function automatic int expected_code();
    real d;
    d = (plan_fifth == 1) ? 1.0 : 0.0;
    for (int k = 0; k < 4; k++) begin
      d += 16.0 * (2.0 ** k) * bit_value(plan_coarse[k]);
      d += 2.0 * (2.0 ** k) * bit_value(plan_fine[k]);
    end
    d -= 8.0;
    if (d < 0.0)
      d = 0.0;
    if (d > 255.0)
      d = 255.0;
    return int'(d);
  endfunction

  function automatic int ideal_trim(input int offset);
    int zeros = 0;
    for (int t = 1; t < 32; t++)
      if (!(2 * offset + step_uv * (2 * t - 31) > 0))
        zeros++;
    return zeros;
  endfunction

  function automatic bit vote_majority();
    int ones = 0;
    for (int v = 0; v < 5; v++)
      if (frame_votes[v] == 1)
        ones++;
    return ones >= 3;
  endfunction

  // Scoreboard
  kind_t      previous_kind = FRAME_NONE;
  int         pending_code = 0;
  logic [7:0] shown_dout = 8'd0;
  logic [4:0] trim_now = 5'd0;
  logic [4:0] trim_shown = 5'd0;     // TRIM until edge 1, where it takes trim_now
  logic       done_now = 1'b0;

  // Action at a given cycle of the next frame: 1 force off, 2 force on, 3 load trim_in
  int action = 0, action_cycle = 0;
  logic [4:0] action_trim = 5'd0;

  function automatic string output_name(input int i);
    case (i)
      0: return "SAMPLE";     1: return "XFER";       2: return "ENC";
      3: return "ENF";        4: return "CAL";        5: return "RST_COARSE";
      6: return "SEL_COARSE"; 7: return "SEL_FINE";   8: return "TRIM";
      9: return "TRIM_OUT";  10: return "DOUT";      11: return "DVALID";
      12: return "CAL_DONE"; 13: return "known levels"; default: return "RST_FINE";
    endcase
  endfunction

  // Icarus' $isunknown misreads a concatenation; an X or Z bit makes the XOR unknown
  function automatic bit any_unknown();
    return (^{sample, xfer, enc, enf, cal, rst_coarse, rst_fine, sel_coarse, sel_fine, trim, trim_out,
              dout, dvalid, cal_done}) === 1'bx;
  endfunction

  // One frame: every output at both halves of every cycle against the frame table
  task automatic run_frame(input kind_t kind);
    bit [14:0] bad;
    bit        after_conversion, tracks_ahead;
    logic [7:0] dout_expected;
    bit        e_sample, e_xfer, e_enc, e_enf, e_cal, e_rst_coarse, e_rst_fine, e_dvalid;
    logic [3:0] e_selc, e_self;

    bad = '0;
    after_conversion = (previous_kind == CONVERT);
    tracks_ahead = (kind == CONVERT) || (kind == SEARCH && search_bit_now == 0);
    vote_index = 0;

    for (int k = 0; k < 12; k++) begin
      for (int phase = 0; phase < 2; phase++) begin
        if (phase == 0)
          @(posedge clk);
        else
          @(negedge clk);
        #(LOOK);

        e_sample = ((kind != SEARCH) && (k <= 1)) || (tracks_ahead && k >= 8);
        e_xfer   = (kind != SEARCH) && (k <= 5 || (k == 6 && phase == 0));
        e_rst_coarse = (kind == SEARCH) || (k == 0) || (k >= 8);
        e_rst_fine   = (kind == SEARCH) || (k == 0);
        e_enc    = (kind == CONVERT) && (k >= 2) && (k <= 5);
        e_selc   = e_enc ? (4'b1000 >> (k - 2)) : 4'b0000;
        e_enf    = (kind != TRACK) && (k >= 7);
        e_self   = (kind == CONVERT && k >= 7 && k <= 10) ? (4'b1000 >> (k - 7)) : 4'b0000;
        e_cal    = (kind == SEARCH) || (kind == TRACK && k >= 7);
        e_dvalid = after_conversion && (k == 1);
        dout_expected = (after_conversion && k >= 1) ? 8'(pending_code) : shown_dout;

        if (sample !== e_sample)     bad[0] = 1'b1;
        if (xfer !== e_xfer)         bad[1] = 1'b1;
        if (enc !== e_enc)           bad[2] = 1'b1;
        if (enf !== e_enf)           bad[3] = 1'b1;
        if (cal !== e_cal)           bad[4] = 1'b1;
        if (rst_coarse !== e_rst_coarse) bad[5] = 1'b1;
        if (rst_fine !== e_rst_fine) bad[14] = 1'b1;
        if (sel_coarse !== e_selc)   bad[6] = 1'b1;
        if (sel_fine !== e_self)     bad[7] = 1'b1;
        if (trim !== (k == 0 ? trim_shown : trim_now))     bad[8] = 1'b1;
        if (trim_out !== (k == 0 ? trim_shown : trim_now)) bad[9] = 1'b1;
        if (dout !== dout_expected)  bad[10] = 1'b1;
        if (dvalid !== e_dvalid)     bad[11] = 1'b1;
        if (cal_done !== done_now)   bad[12] = 1'b1;
        if (any_unknown()) begin
          bad[13] = 1'b1;
          unknowns_after_reset++;
        end

        if (phase == 0 && k == action_cycle && action != 0) begin
          #(300);
          case (action)
            1: trim_force = 1'b0;
            2: trim_force = 1'b1;
            3: trim_in = action_trim;
            default: ;
          endcase
          action = 0;
        end
      end
    end

    for (int i = 0; i < 15; i++)
      if (bad[i])
        $display("FAIL: %s wrong in a frame of kind %s", output_name(i), kind.name());
    check(bad == '0, "frame table");

    if (after_conversion)
      shown_dout = 8'(pending_code);
    trim_shown = trim_now;
    if (kind == CONVERT)
      pending_code = expected_code();
    previous_kind = kind;
  endtask

  // Outputs while reset is held (both resets high, everything else low)
  task automatic check_idle(input string when);
    bit ok;
    ok = {sample, xfer, enc, enf, cal, sel_coarse, sel_fine, trim, trim_out, dout, dvalid,
          cal_done} === '0 && rst_coarse === 1'b1 && rst_fine === 1'b1;
    if (any_unknown())
      unknowns_after_reset++;
    check(ok, {"idle outputs ", when});
  endtask

  // Assert RST_N between edges, hold, release between edges: frame 0 starts at the
  // third rising edge after the release
  task automatic reset_cycle();
    @(posedge clk);
    #(700);
    rst_n = 1'b0;
    reset_fell_at = $time;
    #(1);
    check_idle("at once on reset");
    repeat (3) @(posedge clk);
    #(LOOK);
    check_idle("in reset");
    @(negedge clk);
    #(500);
    rst_n = 1'b1;
    @(posedge clk);
    #(LOOK);
    check_idle("one edge after release");
    @(posedge clk);
    #(LOOK);
    check_idle("two edges after release");
    previous_kind = FRAME_NONE;
    shown_dout = 8'd0;
    trim_now = 5'd0;
    trim_shown = 5'd0;
    done_now = 1'b0;
  endtask

  // Tracking frame and five search frames; the expected trim follows the votes we gave
  task automatic calibrate();
    done_now = 1'b0;
    run_frame(TRACK);
    trim_now = 5'b10000;
    for (int b = 4; b >= 0; b--) begin
      search_bit_now = b;
      run_frame(SEARCH);
      trim_now[b] = !vote_majority();
      if (b > 0)
        trim_now[b - 1] = 1'b1;
    end
    done_now = 1'b1;
  endtask

  task automatic plan(input int c3, input int c2, input int c1, input int c0,
                      input int f3, input int f2, input int f1, input int f0,
                      input int fifth);
    plan_coarse[3] = c3; plan_coarse[2] = c2; plan_coarse[1] = c1; plan_coarse[0] = c0;
    plan_fine[3]   = f3; plan_fine[2]   = f2; plan_fine[1]   = f1; plan_fine[0]   = f0;
    plan_fifth = fifth;
  endtask

  task automatic convert_and_check(input int code_expected);
    run_frame(CONVERT);
    check(pending_code == code_expected, $sformatf("reference merge %0d, listed %0d",
                                                   pending_code, code_expected));
  endtask

  function automatic int random_code();
    lcg = lcg * 32'd1103515245 + 32'd12345;
    case ((lcg >> 12) % 8)
      0, 1, 2: return LOW;
      3, 4, 5: return HIGH;
      6:       return NONE;
      default: return ((lcg >> 20) % 4 == 0) ? BOTH : NONE;
    endcase
  endfunction

  task automatic set_pattern(input int bit_index, input int v0, input int v1, input int v2,
                             input int v3, input int v4);
    pattern[bit_index][0] = v0; pattern[bit_index][1] = v1; pattern[bit_index][2] = v2;
    pattern[bit_index][3] = v3; pattern[bit_index][4] = v4;
  endtask

  int offsets [8] = '{7300, -1000, 1000, 20000, -30000, 60000, -60000, 1750};

  initial begin
    plan(NONE, NONE, NONE, NONE, NONE, NONE, NONE, NONE, 0);

    // Power-up without reset, then reset
    repeat (3) @(posedge clk);
    watching = 1'b1;
    reset_cycle();

    // Calibration against an offset of +7.3 mV at 3.5 mV a step
    offset_uv = 7300;
    calibrate();
    check(trim_now == 5'(ideal_trim(offset_uv)),
          $sformatf("trim %0d for +7.3 mV, ideal %0d", trim_now, ideal_trim(offset_uv)));
    check(ideal_trim(offset_uv) == 13, "ideal trim for +7.3 mV is 13");

    // Merge: clipping, third states, both set, unresolved inputs
    plan(HIGH, HIGH, HIGH, HIGH, HIGH, HIGH, HIGH, HIGH, 1);   convert_and_check(255);
    plan(LOW, LOW, LOW, LOW, LOW, LOW, LOW, LOW, 0);           convert_and_check(0);
    plan(NONE, NONE, NONE, NONE, NONE, NONE, NONE, NONE, 0);   convert_and_check(127);
    plan(NONE, NONE, NONE, NONE, NONE, NONE, NONE, NONE, 1);   convert_and_check(128);
    plan(LOW, LOW, LOW, LOW, LOW, HIGH, LOW, LOW, 0);          convert_and_check(0);
    plan(LOW, LOW, LOW, LOW, LOW, HIGH, LOW, LOW, 1);          convert_and_check(1);
    plan(LOW, LOW, LOW, LOW, LOW, NONE, NONE, NONE, 0);        convert_and_check(0);
    plan(HIGH, HIGH, HIGH, HIGH, LOW, HIGH, HIGH, HIGH, 1);    convert_and_check(247);
    plan(HIGH, HIGH, HIGH, HIGH, HIGH, LOW, HIGH, HIGH, 1);    convert_and_check(255);
    plan(HIGH, HIGH, HIGH, HIGH, HIGH, LOW, NONE, HIGH, 1);    convert_and_check(253);
    plan(HIGH, HIGH, HIGH, HIGH, HIGH, NONE, HIGH, LOW, 0);    convert_and_check(255);
    plan(HIGH, HIGH, HIGH, HIGH, HIGH, LOW, LOW, NONE, 0);     convert_and_check(249);
    plan(LOW, HIGH, HIGH, HIGH, NONE, NONE, NONE, NONE, 0);    convert_and_check(119);
    plan(LOW, BOTH, LOW, LOW, LOW, LOW, LOW, LOW, 1);          convert_and_check(25);
    plan(HIGH, LOW, LOW, LOW, LOW, LOW, LOW, BOTH, 0);         convert_and_check(121);
    plan(BOTH, BOTH, BOTH, BOTH, BOTH, BOTH, BOTH, BOTH, 1);   convert_and_check(128);
    plan(HIGH, BOTH, LOW, HIGH, BOTH, NONE, HIGH, LOW, 0);     convert_and_check(184);
    plan(HIGH, NONE, LOW_XH, HIGH_ZL, LOW_XH, HIGH_ZL, NONE, LOW, DEC_X);
    convert_and_check(178);
    plan(NONE, NONE, NONE, NONE, NONE, NONE, NONE, NONE, DEC_Z); convert_and_check(127);

    // Random merges; the search group stays idle, the others pulse once a frame
    pulses_search = 0; pulses_coarse = 0; pulses_fine = 0; pulses_dout = 0;
    for (int n = 0; n < 40; n++) begin
      plan(random_code(), random_code(), random_code(), random_code(), random_code(),
           random_code(), random_code(), random_code(), int'((lcg >> 16) % 2));
      run_frame(CONVERT);
    end
    check(pulses_search == 0, $sformatf("trim group idle in conversion (%0d pulses)",
                                        pulses_search));
    check(pulses_coarse == 40 && pulses_fine == 40 && pulses_dout == 40,
          $sformatf("capture and DOUT groups once a frame (%0d %0d %0d in 40 frames)",
                    pulses_coarse, pulses_fine, pulses_dout));

    // Offsets of both signs and past both ends of the range
    foreach (offsets[i]) begin
      reset_cycle();
      offset_uv = offsets[i];
      calibrate();
      check(trim_now == 5'(ideal_trim(offset_uv)),
            $sformatf("trim %0d for %0d uV, ideal %0d", trim_now, offset_uv,
                      ideal_trim(offset_uv)));
      plan(NONE, NONE, NONE, NONE, NONE, NONE, NONE, NONE, 1);
      run_frame(CONVERT);
    end
    check(ideal_trim(60000) == 0 && ideal_trim(-60000) == 31, "range ends at codes 0 and 31");

    // Noisy comparator: mixed votes, each bit kept or cleared on their majority
    for (int run = 0; run < 4; run++) begin
      reset_cycle();
      offset_uv = 2000 - 1500 * run;
      noise_uv = 6000;
      calibrate();
      noise_uv = 0;
      run_frame(CONVERT);
    end

    // Vote patterns in both orders; X and Z count as 0
    cal_by_pattern = 1'b1;
    reset_cycle();
    set_pattern(4, 1, 1, 1, 0, 0);
    set_pattern(3, 0, 0, 1, 1, 1);
    set_pattern(2, 1, 1, 0, 0, 0);
    set_pattern(1, 0, 0, 0, 1, 1);
    set_pattern(0, 1, 0, 1, 0, 1);
    calibrate();
    check(trim_now == 5'b00110, $sformatf("votes, first order: trim %b", trim_now));
    run_frame(CONVERT);

    reset_cycle();
    set_pattern(4, 0, 0, 0, 1, 1);
    set_pattern(3, 1, 1, 0, 0, 0);
    set_pattern(2, 0, 0, 1, 1, 1);
    set_pattern(1, 1, 1, 1, 0, 0);
    set_pattern(0, 0, 1, 0, 1, 0);
    calibrate();
    check(trim_now == 5'b11001, $sformatf("votes, second order: trim %b", trim_now));
    run_frame(CONVERT);

    reset_cycle();
    set_pattern(4, 1, 1, DEC_X, DEC_X, 0);
    set_pattern(3, DEC_X, 1, DEC_Z, 1, 1);
    set_pattern(2, DEC_Z, DEC_Z, DEC_Z, DEC_Z, DEC_Z);
    set_pattern(1, 1, 1, 1, DEC_X, DEC_Z);
    set_pattern(0, DEC_X, DEC_X, DEC_X, 1, 1);
    calibrate();
    check(trim_now == 5'b10101, $sformatf("votes with X and Z: trim %b", trim_now));
    run_frame(CONVERT);
    cal_by_pattern = 1'b0;

    // TRIM_FORCE high through reset: no search, forced code from frame 0
    trim_force = 1'b1;
    trim_in = 5'b01011;
    reset_cycle();
    trim_now = 5'b01011;
    done_now = 1'b1;
    plan(HIGH, LOW, HIGH, LOW, HIGH, LOW, HIGH, LOW, 1);
    run_frame(CONVERT);
    action = 3; action_cycle = 4; action_trim = 5'b10010;
    run_frame(CONVERT);
    trim_now = 5'b10010;
    run_frame(CONVERT);

    // TRIM_FORCE falls: calibration from the next frame, starting from the forced code
    action = 1; action_cycle = 4;
    run_frame(CONVERT);
    offset_uv = -12000;
    calibrate();
    check(trim_now == 5'(ideal_trim(offset_uv)), $sformatf("trim %0d after force", trim_now));
    run_frame(CONVERT);

    // TRIM_FORCE rises in the second search frame: the search stops at the frame's end
    trim_in = 5'b00111;
    action = 2; action_cycle = 5;
    run_frame(CONVERT);
    trim_now = 5'b00111;
    run_frame(CONVERT);
    action = 1; action_cycle = 5;
    run_frame(CONVERT);
    done_now = 1'b0;
    run_frame(TRACK);
    trim_now = 5'b10000;
    search_bit_now = 4;
    run_frame(SEARCH);
    trim_now[4] = !vote_majority();
    trim_now[3] = 1'b1;
    search_bit_now = 3;
    trim_in = 5'b01100;
    action = 2; action_cycle = 3;
    run_frame(SEARCH);
    trim_now = 5'b01100;
    done_now = 1'b1;
    run_frame(CONVERT);
    run_frame(CONVERT);

    // ... and falls again: a complete calibration
    action = 1; action_cycle = 2;
    run_frame(CONVERT);
    offset_uv = 15000;
    calibrate();
    check(trim_now == 5'(ideal_trim(offset_uv)), $sformatf("trim %0d after restart", trim_now));
    plan(LOW, HIGH, NONE, HIGH, NONE, LOW, HIGH, HIGH, 0);
    run_frame(CONVERT);
    run_frame(CONVERT);

    // Reset in the middle of a conversion
    @(posedge clk);
    #(3 * PERIOD + HALF + 300);
    rst_n = 1'b0;
    reset_fell_at = $time;
    #(1);
    check_idle("on reset during a conversion");
    repeat (2) @(posedge clk);
    #(LOOK);
    check_idle("held in reset");
    @(negedge clk);
    #(500);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #(LOOK);
    check_idle("after release");
    previous_kind = FRAME_NONE;
    shown_dout = 8'd0;
    trim_now = 5'd0;
    trim_shown = 5'd0;
    offset_uv = -4000;
    calibrate();
    check(trim_now == 5'(ideal_trim(offset_uv)), $sformatf("trim %0d after reset", trim_now));
    run_frame(CONVERT);
    run_frame(CONVERT);

    check(edge_errors == 0, $sformatf("outputs change on their edges only (%0d off)",
                                      edge_errors));
    check(unknowns_after_reset == 0, "no unknown output after reset");

    $display("unknown outputs after reset: %0d", unknowns_after_reset);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $finish_and_return(1);
    $finish(0);
  end

endmodule

`default_nettype wire
