// Switching activity of the controller at 20 MS/s for the power estimate (flow/power.tcl):
// reset, calibration (one tracking and five search frames), then conversion frames of a
// near-Nyquist sine. A behavioural CDAC latch and comparator model answers as the
// converter would; the VCD holds the controller alone.

`timescale 1ps / 1ps
`default_nettype none

module ctrl_power_tb;

  localparam int HALF     = 2083;              // 240 MHz
  localparam int T_DECIDE = 900;               // comparator and bit latch after CLK falls
  localparam int T_CLEAR  = 300;               // array reset
  localparam int FRAMES   = 64;                // conversion frames
  localparam real CYCLES_PER_PERIOD = 64.0 / 29.0;   // sine: 29 periods in 64 samples

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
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
      .fine_low, .fine_decision, .clk_analog(), .sample, .xfer, .enc, .enf, .cal, .rst_coarse, .rst_fine,
      .sel_coarse, .sel_fine, .trim, .dout, .dvalid, .cal_done, .trim_out
  );

  always #(HALF) clk = ~clk;

  // Input of the conversion in progress: coarse code 0-15 and fine code 0-31
  int code = 128, coarse_code = 8, fine_code = 8;
  int frame_count = 0;

  function automatic int sine_code(input int n);
    real x;
    x = 127.5 + 120.0 * $sin(2.0 * 3.14159265358979 * n / CYCLES_PER_PERIOD);
    return int'(x);
  endfunction

  // A new sample at each sampling instant (SAMPLE falls at edge 2)
  always @(negedge sample) begin
    code = sine_code(frame_count);
    frame_count++;
    // Coarse decision on the sample, the fine stage on its residue; DOUT = 16C + F - 8
    coarse_code = (code + 8) / 16;
    if (coarse_code > 15)
      coarse_code = 15;
    fine_code = code + 8 - 16 * coarse_code;
  end

  function automatic int one_hot_index(input logic [3:0] select);
    case (select)
      4'b1000: return 3;
      4'b0100: return 2;
      4'b0010: return 1;
      4'b0001: return 0;
      default: return -1;
    endcase
  endfunction

  // Coarse comparator: sets the selected bit's high or low latch
  always @(negedge clk)
    if (enc === 1'b1) begin : coarse_fire
      int k;
      k = one_hot_index(sel_coarse);
      if (k >= 0) begin
        #(T_DECIDE);
        if (coarse_code[k])
          coarse_high[k] = 1'b1;
        else
          coarse_low[k] = 1'b1;
      end
    end

  // Fine comparator: in calibration an offset of +4 mV against 3.5 mV trim steps, in
  // conversion the fine bits of the residue and then the fifth decision
  always @(negedge clk)
    if (enf === 1'b1) begin : fine_fire
      int k;
      logic d;
      if (cal === 1'b1)
        d = (8000 + 3500 * (2 * int'(trim) - 31)) > 0;
      else begin
        k = one_hot_index(sel_fine);
        d = (k >= 0) ? fine_code[k + 1] : fine_code[0];
      end
      #(T_DECIDE);
      fine_decision = d;
      if (cal !== 1'b1 && k >= 0) begin
        if (d)
          fine_high[k] = 1'b1;
        else
          fine_low[k] = 1'b1;
      end
    end

  always @(posedge rst_coarse) begin
    #(T_CLEAR);
    coarse_high = 4'd0;
    coarse_low  = 4'd0;
  end

  always @(posedge rst_fine) begin
    #(T_CLEAR);
    fine_high = 4'd0;
    fine_low  = 4'd0;
  end

  // Reset, calibration, conversion; the VCD starts with the first conversion frame
  initial begin
    repeat (4) @(posedge clk);
    #(700) rst_n = 1'b1;
    wait (cal_done === 1'b1);
    @(negedge sample);
    $dumpfile("ctrl_power.vcd");
    $dumpvars(0, ctrl_power_tb.dut);
    repeat (12 * FRAMES) @(posedge clk);
    #(1);
    $dumpoff;
    $display("conversion frames dumped: %0d, last DOUT %0d, trim %0d", FRAMES, dout, trim);
    $finish(0);
  end

endmodule

`default_nettype wire
