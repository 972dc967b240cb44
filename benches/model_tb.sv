// Stimulus around orpsa_model: the convert bench's ten DC inputs, a coherent sine, or a slow ramp
//
// +stimulus=dc: the clock, reset and inputs of benches/convert.sp with orpsa_fixture.spice
// (first edge at 20 ns, +0.75 V held through calibration, codes 3 29 58 95 127 144 171 200 231
// 252 at their centres, each changed at edge 8 of the frame before its own).
// +stimulus=sine: amplitude +amplitude_dbfs, +cycles periods in +samples conversions, updated
// every +step_ps (100 ps), from reset, and +advance_ns ahead of time (to line the model's sampling
// instants up with a transistor run's); the conversions after the first +skip past CAL_DONE are
// written.
// +stimulus=ramp: from -0.51 to +0.51 of the full scale in +samples steps (8192), one step a
// conversion from the first +skip past CAL_DONE, for a code histogram.
// Each conversion goes to +codes=FILE as "code time_ns".

`timescale 1ns / 1ps

module model_tb;

  import orpsa_model_pkg::*;

  real        vinp, vinn;
  logic       clk = 1'b0, rst_n = 1'b0, trim_force = 1'b0;
  logic [4:0] trim_in = 5'd0;
  logic [7:0] dout;
  logic       dvalid, cal_done;
  logic [4:0] trim_out;

  orpsa_model dut (.*);

  real    period, frame, vcm, full_scale, t_first, t_stop;
  int     seen = 0;
  string  stimulus, codes_name;
  integer codes_file, written = 0, wanted = 0, skip = 0;
  longint edges = 0;

  // clock and reset as the converter bench's fixture has them; each clock edge at its own time,
  // so the rounding of a half period to 1 ps never accumulates
  task automatic run_clock();
    forever begin
      #(t_first + edges * period / 2.0 - $realtime);
      clk = (edges % 2 == 0);
      edges++;
    end
  endtask

  task automatic run_reset();
    #(t_first + 4.5 * period);
    rst_n = 1'b1;
  endtask

  // ten DC inputs, the differential value at the code's centre
  task automatic dc_inputs();
    int    codes[10] = '{3, 29, 58, 95, 127, 144, 171, 200, 231, 252};
    real   lsb, t_frame0, t_cal, level;
    lsb      = full_scale / 256.0;
    t_frame0 = t_first + 7.0 * period;
    t_cal    = t_frame0 + 5.0 * frame + 8.0 * period;
    t_stop   = t_frame0 + 16.0 * frame + 3.0 * period;
    vinp = vcm + 0.375;
    vinn = vcm - 0.375;
    #(t_cal);
    foreach (codes[i]) begin
      level = (codes[i] - 127.5) * lsb;
      vinp = vcm + level / 2.0;
      vinn = vcm - level / 2.0;
      #(frame);
    end
  endtask

  // coherent sine, held between updates
  task automatic sine_inputs();
    real amplitude, frequency, step, samples, cycles, dbfs, advance;
    if (!$value$plusargs("amplitude_dbfs=%f", dbfs))  dbfs = -0.5;
    if (!$value$plusargs("samples=%f", samples))      samples = 1024;
    if (!$value$plusargs("cycles=%f", cycles))        cycles = 509;
    if (!$value$plusargs("step_ps=%f", step))         step = 100;
    if (!$value$plusargs("skip=%d", skip))            skip = 4;
    if (!$value$plusargs("advance_ns=%f", advance))      advance = 0;
    wanted    = int'(samples);
    amplitude = full_scale / 2.0 * 10.0 ** (dbfs / 20.0);
    frequency = cycles / samples / frame;
    step      = step / 1000.0;
    forever begin
      vinp = vcm + amplitude / 2.0 * $sin(2.0 * 3.14159265358979 * frequency * ($realtime + advance));
      vinn = 2.0 * vcm - vinp;
      #(step);
    end
  endtask

  // slow ramp from below the full scale to above it, one step a conversion, for a code histogram
  task automatic ramp_inputs();
    real samples, from, to, level;
    int  index;
    if (!$value$plusargs("samples=%f", samples))  samples = 8192;
    if (!$value$plusargs("skip=%d", skip))        skip = 4;
    wanted = int'(samples);
    from   = -0.51 * full_scale;
    to     = 0.51 * full_scale;
    index  = 0;
    vinp = vcm + from / 2.0;
    vinn = vcm - from / 2.0;
    forever begin
      @(negedge dvalid);
      if (cal_done === 1'b1 && seen >= skip) begin
        level = from + (to - from) * index / (samples - 1.0);
        vinp  = vcm + level / 2.0;
        vinn  = vcm - level / 2.0;
        index++;
      end
    end
  endtask

  initial begin
    period     = 1.0e9 / param("fclk");
    frame      = 12.0 * period;
    vcm        = param("vcm");
    full_scale = param("full_scale_v");
    t_first    = 20.0;
    if (!$value$plusargs("stimulus=%s", stimulus))
      $fatal(1, "model_tb: no +stimulus=dc|sine|ramp");
    if (!$value$plusargs("codes=%s", codes_name))
      $fatal(1, "model_tb: no +codes=FILE");
    codes_file = $fopen(codes_name, "w");
    if (codes_file == 0)
      $fatal(1, "model_tb: cannot write %s", codes_name);
    fork
      run_clock();
      run_reset();
    join_none
    if (stimulus == "dc") begin
      dc_inputs();
      #(t_stop - $realtime);
      $fclose(codes_file);
      $display("model_tb: %0d conversions", written);
      $finish;
    end else if (stimulus == "sine")
      sine_inputs();
    else if (stimulus == "ramp")
      ramp_inputs();
    else
      $fatal(1, "model_tb: unknown stimulus %s", stimulus);
  end

  // conversions after calibration; DOUT is stable while DVALID is high
  always @(negedge dvalid)
    if (cal_done === 1'b1) begin
      seen++;
      if (stimulus == "dc" || seen > skip) begin
        $fwrite(codes_file, "%0d %.3f\n", dout, $realtime);
        written++;
        if (stimulus != "dc" && written == wanted) begin
          $fclose(codes_file);
          $display("model_tb: %0d conversions, trim code %0d", written, trim_out);
          $finish;
        end
      end
    end

endmodule
