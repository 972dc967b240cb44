// ORPSA converter in real numbers around the controller's own RTL
//
// The analog blocks sit as the assembly connects them, clocked by the controller's CLK_ANALOG:
// S1 samples the input on X, cmp_c and the
// coarse array resolve four bits on X with Y attached, S2 leaves the residue on Y, and the fine
// comparator and fine array resolve four more plus the fifth decision. sar_ctrl sequences them,
// runs the trim search after reset and merges the bits into DOUT. Every parameter is read at
// time zero from +params=FILE or a +NAME=VALUE override; +noise=0 turns the noise off, +seed=N
// changes its draw and +errors= picks the error sources (orpsa_model_pkg).

`timescale 1ns / 1ps

module orpsa_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_force,
    input  logic [4:0] trim_in,
    output logic [7:0] dout,
    output logic       dvalid,
    output logic       cal_done,
    output logic [4:0] trim_out
);

  // controller outputs and the latch words it reads
  logic       clk_analog, sample, xfer, enc, enf, cal, rst_coarse, rst_fine;
  logic [3:0] sel_coarse, sel_fine;
  logic [4:0] trim;
  logic [3:0] coarse_high, coarse_low, fine_high, fine_low;
  logic       coarse_p, coarse_n, coarse_dec, fine_p, fine_n, fine_dec;

  // top plates
  real x_p, x_n, y_p, y_n, dac_x, dac_y, x_diff, y_diff;

  assign x_diff = x_p - x_n + dac_x;
  assign y_diff = y_p - y_n + dac_y;

  orpsa_sampler sampler (
      .vin_p(vinp), .vin_n(vinn), .sample, .xfer, .y_p, .y_n, .x_p, .x_n
  );

  orpsa_cdac #(.STAGE("coarse")) coarse_dac (
      .clk(clk_analog), .rst(rst_coarse), .sel(sel_coarse), .dp(coarse_p), .dn(coarse_n),
      .bh(coarse_high), .bl(coarse_low), .shift(dac_x)
  );

  orpsa_comparator #(.STAGE("coarse")) coarse_cmp (
      .clk(clk_analog), .en(enc), .cal(1'b0), .trim(5'd16), .vin(x_diff),
      .outp(coarse_p), .outn(coarse_n), .dec(coarse_dec)
  );

  orpsa_transfer transfer (
      .xfer, .cal, .x_p, .x_n, .dac_x, .y_p, .y_n
  );

  orpsa_cdac #(.STAGE("fine")) fine_dac (
      .clk(clk_analog), .rst(rst_fine), .sel(sel_fine), .dp(fine_p), .dn(fine_n),
      .bh(fine_high), .bl(fine_low), .shift(dac_y)
  );

  orpsa_comparator #(.STAGE("fine")) fine_cmp (
      .clk(clk_analog), .en(enf), .cal, .trim, .vin(y_diff),
      .outp(fine_p), .outn(fine_n), .dec(fine_dec)
  );

  sar_ctrl controller (
      .clk, .rst_n, .trim_in, .trim_force,
      .coarse_high, .coarse_low, .fine_high, .fine_low, .fine_decision(fine_dec),
      .clk_analog, .sample, .xfer, .enc, .enf, .cal, .rst_coarse, .rst_fine, .sel_coarse, .sel_fine,
      .trim, .dout, .dvalid, .cal_done, .trim_out
  );

endmodule
