// SAR controller of the ORPSA two-step converter.
//
// A 12-cycle frame counter drives the switches, comparator enables and bit selects
// from registers, so every output changes on a rising CLK edge except XFER, which
// opens on the falling edge 6.5. The coarse array is free once the residue sits on
// the fine array, so it is cleared and X starts tracking the next input at edge 8.
// After reset (or when TRIM_FORCE falls) we run one tracking frame and five search
// frames in which the fine comparator's inputs are shorted and each trim bit is kept
// or cleared on the majority of five decisions.
// In conversion frames the coarse and fine bit latches of the CDACs are summed into
// DOUT, an undecided bit counting half its weight.
//
// CLK_ANALOG is the clock of the analog core: CLK through a clock gate held open, so
// that it leaves the clock tree at the registers' own level, and every control output
// settles a fixed clock-to-output delay after it whatever the tree's latency.
//
// Timing at ss_n40C_1v60: each output is decoded from the present state in a few
// levels; the merge is spread over edges 7, 0 and 1; the fifth fine decision, which
// settles less than a half cycle before edge 0, goes straight into a register there,
// and TRIM takes the code it picks at edge 1.

`timescale 1ns / 1ps
`default_nettype none

module sar_ctrl (
    input  wire logic       clk,
    input  wire logic       rst_n,
    input  wire logic [4:0] trim_in,
    input  wire logic       trim_force,
    input  wire logic [3:0] coarse_high,
    input  wire logic [3:0] coarse_low,
    input  wire logic [3:0] fine_high,
    input  wire logic [3:0] fine_low,
    input  wire logic       fine_decision,
    output logic            clk_analog,
    output logic            sample,
    output logic            xfer,
    output logic            enc,
    output logic            enf,
    output logic            cal,
    output logic            rst_coarse,
    output logic            rst_fine,
    output logic [3:0]      sel_coarse,
    output logic [3:0]      sel_fine,
    output logic [4:0]      trim,
    output logic [7:0]      dout,
    output logic            dvalid,
    output logic            cal_done,
    output logic [4:0]      trim_out
);

  typedef enum logic [1:0] {
    FRAME_IDLE,
    FRAME_CONVERT,
    FRAME_CAL_TRACK,
    FRAME_CAL_SEARCH
  } frame_t;

  // An input that is neither 0 nor 1 (X or Z from the bridge) reads as 0
  function automatic logic known_one(input logic value);
    if (value)
      known_one = 1'b1;
    else
      known_one = 1'b0;
  endfunction

  function automatic logic [3:0] known_ones4(input logic [3:0] value);
    for (int k = 0; k < 4; k++)
      known_ones4[k] = known_one(value[k]);
  endfunction

  function automatic logic [4:0] known_ones5(input logic [4:0] value);
    for (int k = 0; k < 5; k++)
      known_ones5[k] = known_one(value[k]);
  endfunction

  // The value of one bit: BH alone counts 2, BL alone 0. Neither latch set leaves the
  // bit's halves in the sampling state, and so does both set (a metastable decision
  // that beat the lockout), so both count 1.
  function automatic logic [1:0] digit(input logic high, input logic low);
    digit = {high && !low, high == low};
  endfunction

  // Sum of four bits of weights 8, 4, 2, 1 in units of the LSB's half weight: 0..30
  function automatic logic [4:0] digits_sum(input logic [3:0] high, input logic [3:0] low);
    digits_sum = 5'd0;
    for (int k = 0; k < 4; k++)
      digits_sum = digits_sum + (5'(digit(high[k], low[k])) << k);
  endfunction

  // Reset synchroniser
  logic [1:0] reset_sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign rst_sync_n = reset_sync[1];

  // TRIM_FORCE synchroniser. It is reset by RST_N itself, so it is valid at the first frame.
  logic [1:0] force_sync;
  logic       force_on;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      force_sync <= 2'b00;
    else
      force_sync <= {force_sync[0], known_one(trim_force)};

  assign force_on = force_sync[1];

  // Inputs read as 0 or 1
  logic [4:0] trim_request;
  logic [3:0] coarse_high_in, coarse_low_in, fine_high_in, fine_low_in;
  logic       decision_in;

  assign trim_request   = known_ones5(trim_in);
  assign coarse_high_in = known_ones4(coarse_high);
  assign coarse_low_in  = known_ones4(coarse_low);
  assign fine_high_in   = known_ones4(fine_high);
  assign fine_low_in    = known_ones4(fine_low);
  assign decision_in    = known_one(fine_decision);

  // Frame sequencing. The cycle counter steps in a twelve-state Gray code, one register
  // toggling a cycle in place of 22 a frame in binary; CYCLE is its index.
  function automatic logic [3:0] gray_index(input logic [3:0] code);
    case (code)
      4'b0000: gray_index = 4'd0;
      4'b0001: gray_index = 4'd1;
      4'b0011: gray_index = 4'd2;
      4'b0010: gray_index = 4'd3;
      4'b0110: gray_index = 4'd4;
      4'b0111: gray_index = 4'd5;
      4'b1111: gray_index = 4'd6;
      4'b1110: gray_index = 4'd7;
      4'b1010: gray_index = 4'd8;
      4'b1011: gray_index = 4'd9;
      4'b1001: gray_index = 4'd10;
      4'b1000: gray_index = 4'd11;
      default: gray_index = 4'bxxxx;
    endcase
  endfunction

  function automatic logic [3:0] gray_next(input logic [3:0] code);
    case (code)
      4'b0000: gray_next = 4'b0001;
      4'b0001: gray_next = 4'b0011;
      4'b0011: gray_next = 4'b0010;
      4'b0010: gray_next = 4'b0110;
      4'b0110: gray_next = 4'b0111;
      4'b0111: gray_next = 4'b1111;
      4'b1111: gray_next = 4'b1110;
      4'b1110: gray_next = 4'b1010;
      4'b1010: gray_next = 4'b1011;
      4'b1011: gray_next = 4'b1001;
      4'b1001: gray_next = 4'b1000;
      default: gray_next = 4'bxxxx;
    endcase
  endfunction

  logic [3:0] cycle_code;
  logic [3:0] cycle;

  assign cycle = gray_index(cycle_code);
  // kept in its binary code: a one-hot recoding makes the idle state's bit a set
  // flip-flop, 1.6 ns from clock to output at ss_n40C_1v60
  (* fsm_encoding = "none" *) frame_t frame;
  frame_t     frame_next;
  logic       last_cycle;
  logic       in_convert, in_track, in_search, in_idle, samples_frame, track_ahead;
  logic       cal_pending;
  logic       next_convert, next_track, next_search;
  logic       converted;
  logic [4:0] tried;                 // one-hot: the trim bit under test

  // Reset leaves the idle frame, whose one cycle is a last cycle
  assign last_cycle    = (cycle_code == 4'b1000) || in_idle;
  assign in_convert    = (frame == FRAME_CONVERT);
  assign in_track      = (frame == FRAME_CAL_TRACK);
  assign in_search     = (frame == FRAME_CAL_SEARCH);
  assign in_idle       = (frame == FRAME_IDLE);
  assign samples_frame = in_convert || in_track;

  // Kind of the next frame, taken at the last cycle: TRIM_FORCE converts at once; a
  // request (reset, TRIM_FORCE falling) starts the tracking frame, which the five search
  // frames follow; conversion goes on
  assign next_convert = force_on
                     || (!cal_pending && (in_convert || (in_search && tried[0])));
  assign next_track   = !force_on && (cal_pending || in_idle);
  assign next_search  = !force_on && !cal_pending
                     && (in_track || (in_search && !tried[0]));

  always_comb
    if (next_convert)
      frame_next = FRAME_CONVERT;
    else if (next_track)
      frame_next = FRAME_CAL_TRACK;
    else
      frame_next = FRAME_CAL_SEARCH;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      cycle_code    <= 4'b0000;
      cal_pending   <= 1'b0;
    end else begin
      cycle_code    <= last_cycle ? 4'b0000 : gray_next(cycle_code);
      // A calibration waits for the end of the frame: after reset, or once TRIM_FORCE has
      // fallen (it falls at the synchroniser's output one cycle on)
      cal_pending   <= (last_cycle ? 1'b0 : cal_pending) || (force_sync[1] && !force_sync[0]);
    end

  // The frame's kind and its flags change only at a frame's end: on the frame group's
  // clock (clk_fine, which pulses at every last cycle)
  logic clk_fine;

  always_ff @(posedge clk_fine or negedge rst_sync_n)
    if (!rst_sync_n) begin
      frame     <= FRAME_IDLE;
      cal_done  <= 1'b0;
      converted <= 1'b0;
    end else begin
      frame     <= frame_next;
      converted <= in_convert;
      if (force_on || (in_search && tried[0] && !cal_pending))
        cal_done <= 1'b1;
      else if (next_track)
        cal_done <= 1'b0;
    end

  // Output registers, loaded with the values of the cycle being entered. Within a frame
  // they follow the present cycle; at its end, the next frame's kind.
  logic       sample_next, rst_coarse_next, rst_fine_next, enc_next, enf_next, cal_next;
  logic       xfer_rise_next;
  logic [3:0] sel_coarse_next, sel_fine_next;
  logic       xfer_rise, xfer_closed;
  // The array resets are held inverted, so that their registers reset to zero like the
  // others (a set flip-flop takes 1.45 ns from clock to output at ss_n40C_1v60, 0.5 ns
  // more), and on the core's clock: they must leave at least 0.3 ns after its edge and
  // settle within 1.5 ns, a window that takes no tree skew
  logic       free_coarse, free_fine;

  always_ff @(posedge clk_analog or negedge rst_sync_n)
    if (!rst_sync_n) begin
      free_coarse <= 1'b0;
      free_fine   <= 1'b0;
    end else begin
      free_coarse <= !rst_coarse_next;
      free_fine   <= !rst_fine_next;
    end

  assign rst_coarse = !free_coarse;
  assign rst_fine   = !free_fine;

  // X tracks from edge 8 when the next frame samples: in every conversion frame and in
  // the last search frame. XFER stays low, so Y never sees the input there.
  assign track_ahead = in_convert || (in_search && tried[0]);

  always_comb begin
    sample_next     = 1'b0;
    rst_coarse_next = 1'b1;
    rst_fine_next   = 1'b1;
    xfer_rise_next  = 1'b0;
    enc_next        = 1'b0;
    enf_next        = 1'b0;
    cal_next        = 1'b0;
    sel_coarse_next = 4'b0000;
    sel_fine_next   = 4'b0000;

    if (last_cycle) begin
      // Cycle 0 of the next frame: track, or the search frame's CAL
      sample_next    = next_convert || next_track;
      xfer_rise_next = next_convert || next_track;
      cal_next       = next_search;
    end else begin
      sample_next     = (samples_frame && cycle == 4'd0) || (track_ahead && cycle >= 4'd7);
      rst_coarse_next = !samples_frame || cycle >= 4'd7;
      rst_fine_next   = !samples_frame;
      xfer_rise_next  = samples_frame && cycle <= 4'd5;
      enc_next        = in_convert && cycle >= 4'd1 && cycle <= 4'd4;
      enf_next        = (in_convert || in_search) && cycle >= 4'd6;
      cal_next        = in_search || (in_track && cycle >= 4'd6);
      if (enc_next)
        sel_coarse_next = 4'b1000 >> (cycle - 4'd1);
      if (in_convert && cycle >= 4'd6 && cycle <= 4'd9)
        sel_fine_next = 4'b1000 >> (cycle - 4'd6);
    end
  end

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      sample     <= 1'b0;
      enc        <= 1'b0;
      enf        <= 1'b0;
      cal        <= 1'b0;
      xfer_rise  <= 1'b0;
      sel_coarse <= 4'b0000;
      sel_fine   <= 4'b0000;
      dvalid     <= 1'b0;
    end else begin
      sample     <= sample_next;
      enc        <= enc_next;
      enf        <= enf_next;
      cal        <= cal_next;
      xfer_rise  <= xfer_rise_next;
      sel_coarse <= sel_coarse_next;
      sel_fine   <= sel_fine_next;
      dvalid     <= (cycle == 4'd0) && converted;
    end

  // XFER opens on the falling edge 6.5, where XFER_CLOSED rises while the rising-edge
  // register is high; XFER_CLOSED falls at 7.5, after the other has fallen at 7, so
  // the AND of the two never glitches. The falling-edge register takes cycle 6 from a
  // rising-edge one, so that its half cycle holds no decoding.
  logic in_six;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      in_six <= 1'b0;
    else
      in_six <= (cycle == 4'd5);

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      xfer_closed <= 1'b0;
    else
      xfer_closed <= in_six;

  assign xfer = xfer_rise && !xfer_closed;

  // Clock-gated groups. With TRIM_FORCE high, the trim group is loaded once a frame.
  logic clk_search, clk_coarse, clk_dout, clk_trim_out;
  logic search_enable, coarse_enable, fine_enable, dout_enable;
  logic trim_due;                    // edge 1 after a search group pulse at edge 0
  logic search_enable_q;

  // The search group pulses at edges 8-12 of a search frame, at the end of the tracking
  // frame, at every frame's end while TRIM_FORCE is high, and at edge 1 after such an end
  // (trim_due). The gate sits near the tree's root, about 0.9 ns ahead of the registers,
  // so the enable comes from a register, loaded a cycle ahead; the idle cycle after reset
  // has its own term.
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      search_enable_q <= 1'b0;
    else
      search_enable_q <= (!last_cycle && ((in_search && cycle >= 4'd6)
                                          || (cycle == 4'd10 && (in_track || force_sync[0]))))
                      || (search_enable ? last_cycle : trim_due);

  assign search_enable = search_enable_q || (in_idle && force_on);
  assign coarse_enable = in_convert && (cycle == 4'd6);
  // the fine bits and the frame state, at every frame's end; PARTIAL, loaded also at the
  // end of a calibration frame, is read only after a conversion frame (CONVERTED)
  assign fine_enable   = last_cycle;
  assign dout_enable   = (cycle == 4'd0) && converted;

  sar_clock_gate gate_search (.clk(clk), .enable(search_enable), .gated_clk(clk_search));
  sar_clock_gate gate_coarse (.clk(clk), .enable(coarse_enable), .gated_clk(clk_coarse));
  sar_clock_gate gate_fine   (.clk(clk), .enable(fine_enable),   .gated_clk(clk_fine));
  sar_clock_gate gate_dout   (.clk(clk), .enable(dout_enable),   .gated_clk(clk_dout));

  // The analog core's clock: a gate like the others, always open, so the tree builder
  // places it among the registers' clock pins
  sar_clock_gate gate_analog (.clk(clk), .enable(1'b1), .gated_clk(clk_analog));

  // The fine comparator's decision, registered at every edge on the core's own clock: the
  // comparator fires on its falling edge, and the half cycle to the next rising edge holds
  // no tree skew. The SR latch holds a decision until the next firing, so DECISION_Q keeps
  // the fifth decision (11.5) from edge 0 to edge 1.
  logic decision_q;

  always_ff @(posedge clk_analog or negedge rst_sync_n)
    if (!rst_sync_n)
      decision_q <= 1'b0;
    else
      decision_q <= decision_in;

  // Trim and search. Each decision is registered at the edge after it (edges 8-12) and
  // counted one cycle later, so at the last cycle VOTES holds the first three and
  // DECISION_Q the fourth. Edge 0 keeps the two next trims while DECISION_Q takes the
  // fifth decision, and TRIM takes the one that it picks at edge 1.
  logic [2:0] votes, four_votes;
  logic [4:0] trim_if_one, trim_if_zero, trim_one_q, trim_zero_q;

  assign four_votes = votes + {2'b00, decision_q};

  always_comb begin
    trim_if_one  = trim;
    trim_if_zero = trim;
    if (last_cycle) begin
      if (force_on) begin
        trim_if_one  = trim_request;
        trim_if_zero = trim_request;
      end else if (next_search && in_track) begin
        trim_if_one  = 5'b10000;
        trim_if_zero = 5'b10000;
      end else if (in_search && !cal_pending) begin
        // Keep the tried bit on a majority of 0, clear it on a majority of 1
        for (int k = 0; k < 5; k++)
          if (tried[k]) begin
            trim_if_one[k]  = !(four_votes >= 3'd2);
            trim_if_zero[k] = !(four_votes >= 3'd3);
          end
        // and set the next bit to try
        for (int k = 0; k < 4; k++)
          if (tried[k + 1]) begin
            trim_if_one[k]  = 1'b1;
            trim_if_zero[k] = 1'b1;
          end
      end
    end
  end

  always_ff @(posedge clk_search or negedge rst_sync_n)
    if (!rst_sync_n) begin
      trim        <= 5'b00000;
      trim_one_q  <= 5'b00000;
      trim_zero_q <= 5'b00000;
      trim_due    <= 1'b0;
      tried       <= 5'b00000;
      votes       <= 3'd0;
    end else begin
      trim_due   <= last_cycle;
      if (trim_due)
        trim <= decision_q ? trim_one_q : trim_zero_q;
      // the next trims, read only at the edge after the last cycle (trim_due), so they
      // load at every pulse without an enable
      trim_one_q  <= trim_if_one;
      trim_zero_q <= trim_if_zero;
      if (last_cycle) begin
        votes <= 3'd0;
        if (next_search && in_track)
          tried <= 5'b10000;
        else if (next_search)
          tried <= tried >> 1;
      end else if (cycle >= 4'd8) begin
        votes <= votes + {2'b00, decision_q};
      end
    end

  // TRIM_OUT, a copy of TRIM in registers of its own (TRIM's also drive logic), on a gate
  // that pulses only at the edges where TRIM loads; on the search group's clock synthesis
  // would merge the two
  sar_clock_gate gate_trim_out (.clk(clk), .enable(trim_due), .gated_clk(clk_trim_out));

  always_ff @(posedge clk_trim_out or negedge rst_sync_n)
    if (!rst_sync_n)
      trim_out <= 5'b00000;
    else
      trim_out <= decision_q ? trim_one_q : trim_zero_q;

  // The merge in three steps. Edge 7: the coarse bits, static from edge 6 until the
  // coarse reset at edge 8, as C - 1 (-1..29), so that DOUT = clip(8(C - 1) + F + fifth)
  // with F the sum of the four fine bits (0..30).
  logic signed [5:0] coarse_base;

  always_ff @(posedge clk_coarse or negedge rst_sync_n)
    if (!rst_sync_n)
      coarse_base <= 6'sd0;
    else
      coarse_base <= $signed({1'b0, digits_sum(coarse_high_in, coarse_low_in)}) - 6'sd1;

  // Edge 0: the fine bits, static since the firing at 10.5
  logic signed [9:0] partial;

  always_ff @(posedge clk_fine or negedge rst_sync_n)
    if (!rst_sync_n)
      partial <= 10'sd0;
    else
      partial <= ($signed(10'(coarse_base)) <<< 3)
               + $signed({5'd0, digits_sum(fine_high_in, fine_low_in)});

  // Edge 1: DOUT and DVALID, clipped to 0..255, with the fifth decision (DECISION_Q)
  always_ff @(posedge clk_dout or negedge rst_sync_n)
    if (!rst_sync_n)
      dout <= 8'd0;
    else if (partial < 0)
      dout <= 8'd0;
    else if (partial >= 10'sd255)
      dout <= 8'd255;
    else
      dout <= partial[7:0] + {7'd0, decision_q};

endmodule


// Latch-based clock gate. The enable passes while CLK is low, so the gated
// clock carries whole pulses only.
module sar_clock_gate (
    input  wire logic clk,
    input  wire logic enable,
    output logic      gated_clk
);

  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated_clk = clk && enable_latched;

endmodule

`default_nettype wire
