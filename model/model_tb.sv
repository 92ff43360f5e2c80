`timescale 1ns / 1ps

module model_tb;

  // model
  parameter real vdda_v          = 1.8;
  parameter real stage1_gain     = 2.0;
  parameter real stage2_gain     = 2.0;
  parameter real stage1_offset_v = 0.0;
  parameter real stage2_offset_v = 0.0;
  parameter real stage1_dac_v    = 0.6;
  parameter real stage2_dac_v    = 0.6;
  parameter real stage1_tau_a_s  = 0.0;
  parameter real stage1_tau_b_s  = 0.0;
  parameter real stage2_tau_a_s  = 0.0;
  parameter real stage2_tau_b_s  = 0.0;
  parameter real phase_a_s       = 121.5e-9;
  parameter real phase_b_s       = 54.0e-9;
  parameter real comp_high_v     = 0.15;
  parameter real comp_low_v      = -0.15;
  parameter real aperture_s      = 3.5e-9;
  parameter real psr_v_per_v     = 0.0;
  parameter real noise_v         = 0.0;
  parameter real noise_amp_v     = 0.0;
  parameter real noise_sample_v  = 0.0;
  parameter integer seed         = 1;

  // input: "sine" (amplitude_v, bin, conversions) or "levels" (one level in volts a line)
  parameter string mode          = "sine";
  parameter integer conversions  = 4096;
  parameter real amplitude_v     = 0.5;
  parameter integer bin          = 2039;
  parameter string levels_path   = "levels.txt";
  parameter real ripple_vpp      = 0.0;
  parameter real ripple_hz       = 1.1e6;
  parameter string codes_path    = "codes.txt";

  localparam real pi = 3.14159265358979;
  localparam real clock_period = 1.0e9 / 2.4e6;
  localparam real conversion_time = 6.0 * clock_period;
  localparam realtime start_time = 3.0 * clock_period;
  localparam real sine_window = 10.0;
  localparam real sine_step = 0.1;
  localparam real supply_step = conversion_time / 500.0;

  real vin;
  real vdda;
  logic clk;
  logic rst_n;
  logic soc, d1h, d1l, d2h, d2l;

  adc_model #(
    .vdda_v(vdda_v), .stage1_gain(stage1_gain), .stage2_gain(stage2_gain),
    .stage1_offset_v(stage1_offset_v), .stage2_offset_v(stage2_offset_v),
    .stage1_dac_v(stage1_dac_v), .stage2_dac_v(stage2_dac_v),
    .stage1_tau_a_s(stage1_tau_a_s), .stage1_tau_b_s(stage1_tau_b_s),
    .stage2_tau_a_s(stage2_tau_a_s), .stage2_tau_b_s(stage2_tau_b_s),
    .phase_a_s(phase_a_s), .phase_b_s(phase_b_s), .comp_high_v(comp_high_v),
    .comp_low_v(comp_low_v), .aperture_s(aperture_s), .psr_v_per_v(psr_v_per_v),
    .noise_v(noise_v), .noise_amp_v(noise_amp_v), .noise_sample_v(noise_sample_v), .seed(seed)
  ) dut (
    .vin(vin), .vdda(vdda), .clk(clk), .rst_n(rst_n), .soc(soc),
    .d1h(d1h), .d1l(d1l), .d2h(d2h), .d2l(d2l)
  );

  real levels[$];
  integer total;
  integer codes_file;
  integer period;
  integer conversion;
  integer digits[1:11];

  // Icarus fails an assertion comparing a string parameter with a literal of another length, so
  // the mode is compared as a variable
  string mode_name;

  initial begin
    integer levels_file;
    real level;

    mode_name = mode;
    if (mode_name == "levels") begin
      levels_file = $fopen(levels_path, "r");
      if (levels_file == 0)
        $fatal(1, "model_tb: cannot read %s", levels_path);
      while ($fscanf(levels_file, "%f", level) == 1)
        levels.push_back(level);
      if (!$feof(levels_file))
        $fatal(1, "model_tb: %s holds a line that is not a level", levels_path);
      $fclose(levels_file);
      total = levels.size();
    end else if (mode_name == "sine") begin
      total = conversions;
      if (aperture_s * 1.0e9 > sine_window - 1.0)
        $fatal(1, "model_tb: aperture_s %g is longer than the stepped input window", aperture_s);
    end else begin
      $fatal(1, "model_tb: unknown mode %s", mode);
    end
    if (total < 1)
      $fatal(1, "model_tb: no conversions asked");

    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0)
      $fatal(1, "model_tb: cannot write %s", codes_path);

    vin = 0.0;
    vdda = vdda_v;
    rst_n = 1'b0;
    #(start_time - 0.75 * clock_period) rst_n = 1'b1;
  end

  // clock on absolute edge times, so that no rounding builds up
  initial begin
    clk = 1'b1;
    for (integer edge_count = 1; ; edge_count++) begin
      #(edge_count * clock_period / 2.0 - $realtime);
      clk = ~clk;
    end
  end

  // VDDA ripple, stepped on a grid that every conversion repeats
  initial begin
    if (ripple_vpp != 0.0)
      for (realtime t = supply_step / 2.0; ; t += supply_step) begin
        #(t - $realtime);
        vdda = vdda_v + 0.5 * ripple_vpp * $sin(2.0 * pi * ripple_hz * 1.0e-9 * (t - start_time));
      end
  end

  // The sine is stepped every 0.1 ns from 10 ns before to 10 ns after the falling edge of period
  // 0, where stage 1 samples and decides on it, and held elsewhere to keep the run short.
  task automatic step_sine(input realtime falling_edge);
    real frequency;
    frequency = bin / (total * conversion_time);
    for (realtime t = falling_edge - sine_window; t <= falling_edge + sine_window; t += sine_step) begin
      #(t - $realtime);
      vin = amplitude_v * $sin(2.0 * pi * frequency * (t - start_time));
    end
  endtask

  function integer digit(input logic high, input logic low);
    if ($isunknown(high) || $isunknown(low))
      $fatal(1, "model_tb: unknown digit in conversion %0d, period %0d", conversion, period);
    digit = high + low - 1;
  endfunction

  // code = floor((sum of D_i 2^(11-i) + 2048) / 4)
  function integer decode();
    integer sum;
    sum = 2048;
    for (integer i = 1; i <= 11; i++)
      sum += digits[i] * (1 << (11 - i));
    decode = sum / 4;
  endfunction

  // digits of stage 1 on rising edges, its last one on the next conversion's first edge
  initial begin
    period = 5;
    conversion = -1;
    @(posedge rst_n);
    forever begin
      @(posedge clk);
      period = (period + 1) % 6;
      if (period == 0) begin
        if (conversion >= 0) begin
          digits[11] = digit(d1h, d1l);
          $fdisplay(codes_file, "%0d", decode());
          if (conversion == total - 1) begin
            $fclose(codes_file);
            $finish;
          end
        end
        conversion++;
        if (mode_name == "levels")
          vin = levels[conversion];
        else
          fork
            step_sine($realtime + clock_period / 2.0);
          join_none
      end else begin
        digits[2 * period - 1] = digit(d1h, d1l);
      end
    end
  end

  // digits of stage 2 and SOC on falling edges
  always @(negedge clk) begin
    if (conversion >= 0) begin
      if (soc !== (period == 0))
        $fatal(1, "model_tb: SOC is %b in period %0d of conversion %0d", soc, period, conversion);
      if (period > 0)
        digits[2 * period] = digit(d2h, d2l);
    end
  end

endmodule
