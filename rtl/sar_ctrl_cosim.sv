// d_cosim top for Icarus with one input and one output vector (the first bridge pin is the MSB)

`timescale 1ps / 1ps
`default_nettype none

module sar_ctrl_cosim (
    input  wire logic [24:0] pins_in,
    output logic      [29:0] pins_out
);

  // Hysteresis on CLK and RST_N. A bridge inside its band reports X, and a 0-X-1
  // edge would clock every flop twice, so the last known level is held.
  logic clk = 1'b0;
  logic rst_n = 1'b0;

  always @(pins_in[24])
    if (pins_in[24] === 1'b1)
      clk = 1'b1;
    else if (pins_in[24] === 1'b0)
      clk = 1'b0;

  always @(pins_in[23])
    if (pins_in[23] === 1'b1)
      rst_n = 1'b1;
    else if (pins_in[23] === 1'b0)
      rst_n = 1'b0;

  logic       sample, xfer, enc, enf, cal, rst_coarse, rst_fine, dvalid, cal_done;
  logic [3:0] sel_coarse, sel_fine;
  logic [4:0] trim, trim_out;
  logic [7:0] dout;

  sar_ctrl controller (
      .clk           (clk),
      .rst_n         (rst_n),
      .trim_force    (pins_in[22]),
      .trim_in       (pins_in[21:17]),
      .coarse_high   (pins_in[16:13]),
      .coarse_low    (pins_in[12:9]),
      .fine_high     (pins_in[8:5]),
      .fine_low      (pins_in[4:1]),
      .fine_decision (pins_in[0]),
      .clk_analog    (),
      .sample        (sample),
      .xfer          (xfer),
      .enc           (enc),
      .enf           (enf),
      .cal           (cal),
      .rst_coarse    (rst_coarse),
      .rst_fine      (rst_fine),
      .sel_coarse    (sel_coarse),
      .sel_fine      (sel_fine),
      .trim          (trim),
      .dout          (dout),
      .dvalid        (dvalid),
      .cal_done      (cal_done),
      .trim_out      (trim_out)
  );

  // TRIM_OUT equals TRIM and shares its bits, because the Icarus bridge carries at most
  // 32 bits a port. CLK_ANALOG is CLK itself here: the subcircuit bridges its tree's clock
  // to the core beside this image (spice/sar_ctrl.spice)
  assign pins_out = {sample, xfer, enc, enf, cal, rst_coarse, rst_fine, sel_coarse, sel_fine,
                     trim, dout, dvalid, cal_done};

endmodule

`default_nettype wire
