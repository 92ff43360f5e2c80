`timescale 1ns / 1ps

module adc_model #(
  parameter real vdda_v          = 1.8,
  parameter real stage1_gain     = 2.0,
  parameter real stage2_gain     = 2.0,
  parameter real stage1_offset_v = 0.0,
  parameter real stage2_offset_v = 0.0,
  parameter real stage1_dac_v    = 0.6,
  parameter real stage2_dac_v    = 0.6,
  parameter real stage1_tau_a_s  = 0.0,
  parameter real stage1_tau_b_s  = 0.0,
  parameter real stage2_tau_a_s  = 0.0,
  parameter real stage2_tau_b_s  = 0.0,
  parameter real phase_a_s       = 121.5e-9,
  parameter real phase_b_s       = 54.0e-9,
  parameter real comp_high_v     = 0.15,
  parameter real comp_low_v      = -0.15,
  parameter real aperture_s      = 3.5e-9,
  parameter real psr_v_per_v     = 0.0,
  parameter real noise_v         = 0.0,
  parameter real noise_amp_v     = 0.0,
  parameter real noise_sample_v  = 0.0,
  parameter integer seed         = 1
) (
  input  real  vin,
  input  real  vdda,
  input  logic clk,
  input  logic rst_n,
  output logic soc,
  output logic d1h,
  output logic d1l,
  output logic d2h,
  output logic d2l
);

  localparam real decision_delay = 2.0;
  localparam real soc_delay = 5.0;
  localparam real phase_b = phase_b_s * 1.0e9;
  localparam real aperture = aperture_s * 1.0e9;

  integer period;
  logic running;
  integer noise_state;
  realtime rise_time;
  realtime high_time;

  real stage_input [1:2];
  integer stage_digit [1:2];

  initial begin
    if (phase_a_s <= 0.0 || phase_b < decision_delay || aperture <= 0.0)
      $fatal(1, "adc_model: phase_a_s %g, phase_b_s %g or aperture_s %g out of range",
             phase_a_s, phase_b_s, aperture_s);
    noise_state = seed;
    running = 1'b0;
    period = 0;
    high_time = 0.0;
    {soc, d1h, d1l, d2h, d2l} = 5'b00000;
  end

  // unit normal draw, repeatable from the seed
  function real normal();
    normal = $dist_normal(noise_state, 0, 1000000) / 1.0e6;
  endfunction

  // residue that one amplification settles towards
  function real residue(input real gain, input real dac, input real offset, input real v,
                        input integer digit);
    residue = gain * (v + noise_v * normal()) - digit * dac + offset
              + psr_v_per_v * (vdda - vdda_v);
  endfunction

  // output at the end of the phase, from its starting level
  function real settle(input real target, input real start, input real tau, input real phase);
    settle = target + (start - target) * (tau > 0.0 ? $exp(-phase / tau) : 0.0);
  endfunction

  // comparators of one stage
  task automatic decide(input integer stage, input real level);
    logic high;
    logic low;

    high = level > comp_high_v;
    low = level > comp_low_v;
    if (stage == 1)
      {d1h, d1l} = {high, low};
    else
      {d2h, d2l} = {high, low};
    stage_digit[stage] = high + low - 1;
  endtask

  // Configuration a starts from zero, because the outputs are held at the common mode while the
  // stage samples. Configuration b starts from the DAC level that C2's plate held in configuration
  // a, since the swap connects that plate to the output.

  // one stage amplifies, the other samples it and decides
  task automatic amplify(input integer stage, input real gain, input real dac, input real offset,
                         input real tau_a, input real tau_b);
    integer other;
    real output_a;
    real output_b;

    other = 3 - stage;
    output_a = settle(residue(gain, dac, offset, stage_input[stage], stage_digit[stage]),
                      0.0, tau_a, phase_a_s);

    #(decision_delay);
    decide(other, output_a);

    #(phase_b - decision_delay);
    output_b = settle(residue(gain, dac, offset, stage_input[stage], stage_digit[stage]),
                      stage_digit[stage] * dac, tau_b, phase_b_s);
    // C1 and C2 of the other stage average the two results
    stage_input[other] = 0.5 * (output_a + output_b) + noise_sample_v * normal();
  endtask

  // Stage 1 has no sample-and-hold in front of it, so its capacitors take the input aperture_s
  // before its comparators decide on it. The falling edge is predicted from the last clock high
  // time, because the input cannot be read back once that instant has passed.
  task automatic sample_input();
    if (high_time <= 0.0)
      $fatal(1, "adc_model: a conversion started before a whole clock high time was seen");
    #(high_time + decision_delay - aperture);
    stage_input[1] = vin + noise_sample_v * normal();
  endtask

  task automatic decide_input();
    #(decision_delay);
    decide(1, vin);
  endtask

  // clock high time
  always @(posedge clk) rise_time = $realtime;
  always @(negedge clk) high_time = $realtime - rise_time;

  // sequence and rising-edge events, reset taken at once as adc_seq does
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running = 1'b0;
      soc <= #(soc_delay) 1'b0;
    end else begin
      period = running ? (period + 1) % 6 : 0;
      running = 1'b1;
      soc <= #(soc_delay) (period == 0);
      if (period == 0)
        fork
          sample_input();
        join_none
      else
        fork
          amplify(1, stage1_gain, stage1_dac_v, stage1_offset_v, stage1_tau_a_s, stage1_tau_b_s);
        join_none
    end
  end

  // falling-edge events
  always @(negedge clk) begin
    if (running && rst_n) begin
      if (period == 0)
        fork
          decide_input();
        join_none
      else
        fork
          amplify(2, stage2_gain, stage2_dac_v, stage2_offset_v, stage2_tau_a_s, stage2_tau_b_s);
        join_none
    end
  end

endmodule
