`timescale 1ns / 1ps
module ctrl_tb;

  localparam real lsb = 1.2 / 1024;
  localparam real vref = 0.6;
  localparam real decide_window = 50.0;
  localparam int direct_conversions = 200;
  localparam int random_conversions = 200;
  localparam int detail_limit = 10;

  logic rst_n = 1'b0;
  real vin = 0.0;
  logic soc, d1h, d1l, d2h, d2l;

  `include "ctrl_bench.svh"

  // model, with the digits replaced by the testbench's own in the direct phase
  logic model_d1h, model_d1l, model_d2h, model_d2l;
  logic bench_d1h = 1'b0, bench_d1l = 1'b0, bench_d2h = 1'b0, bench_d2l = 1'b0;
  logic direct = 1'b0;

  adc_model model (
    .vin(vin), .vdda(vdda), .clk(clk), .rst_n(rst_n), .soc(soc),
    .d1h(model_d1h), .d1l(model_d1l), .d2h(model_d2h), .d2l(model_d2l)
  );
  `include "model_params.vh"

  assign d1h = direct ? bench_d1h : model_d1h;
  assign d1l = direct ? bench_d1l : model_d1l;
  assign d2h = direct ? bench_d2h : model_d2h;
  assign d2l = direct ? bench_d2l : model_d2l;

  // reference decode of the eleven digits taken, straight from the correction equation
  int digits[1:11];
  function automatic int reference_code();
    int sum;
    real value;
    sum = 0;
    for (int i = 1; i <= 11; i++) begin
      sum += digits[i] * (2 ** (11 - i));
    end
    value = $floor((sum + 2048) / 4.0);
    if (value < 0.0) value = 0.0;
    if (value > 1023.0) value = 1023.0;
    return int'(value);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // the code of an input at a code centre or beyond full scale, -1 for any other input
  function automatic int input_code(input real volts);
    real position;
    if (volts >= 0.6) return 1023;
    if (volts <= -0.6) return 0;
    position = volts / lsb + 511.5;
    if (magnitude(position - $floor(position + 0.5)) > 1e-6) return -1;
    return int'($floor(position + 0.5));
  endfunction

  function automatic int ideal_digit(input real residue);
    return (residue > vref / 4) + (residue > -vref / 4) - 1;
  endfunction

  // stimulus: every code centre, inputs beyond full scale, then seeded random inputs
  real beyond_full_scale[8] = '{0.61, 0.65, 0.7, 0.8, -0.61, -0.65, -0.7, -0.8};
  real stimulus[$];
  int seed = 7;
  initial begin
    for (int k = 0; k < 1024; k++) stimulus.push_back((k - 511.5) * lsb);
    foreach (beyond_full_scale[i]) stimulus.push_back(beyond_full_scale[i]);
    for (int i = 0; i < random_conversions; i++) begin
      stimulus.push_back((($random(seed) % 100000) / 100000.0) * 0.62);
    end
  end

  // error counts and coverage
  int code_errors = 0, input_errors = 0, valid_errors = 0, order_errors = 0, stalls = 0;
  int conversions = 0, details = 0;
  int code_zero = 0, code_full = 0;
  int stage_bands[1:2][0:3];
  int h_without_l[1:2];

  task automatic detail(input string text);
    if (details < detail_limit) $display("detail: %s", text);
    details++;
  endtask

  // conversion tracking: period 5 after release, so the first edge starts period 0
  int period = 5;
  logic running = 1'b0;
  int next_digit = 1;
  real residue;
  real conversion_vin;
  int next_stimulus = 0;
  int finished_reference = -1;
  int finished_expected = -1;
  logic finished = 1'b0;
  int direct_index = 0;
  realtime last_rise = 0, last_fall = 0;

  // unknowns by XOR reduction, since $isunknown of a concatenation is wrong in Icarus 13
  task automatic take_digit(input logic high, input logic low, input int index);
    int digit;
    int stage;
    int ideal;
    stage = (index % 2) ? 1 : 2;
    if (^{high, low} === 1'bx) begin
      order_errors++;
      detail($sformatf("D%0d unknown at %t", index, $realtime));
      digit = 0;
    end else begin
      digit = high + low - 1;
    end
    if (index != next_digit) begin
      order_errors++;
      detail($sformatf("D%0d taken where D%0d was due at %t", index, next_digit, $realtime));
    end
    next_digit = index + 1;
    digits[index] = digit;

    if (direct) begin
      if (high && !low) h_without_l[stage]++;
    end else begin
      ideal = ideal_digit(residue);
      if (digit == 0 && ideal == 1) stage_bands[stage][0]++;
      if (digit == -1 && ideal == 0) stage_bands[stage][1]++;
      if (digit == 1 && ideal == 0) stage_bands[stage][2]++;
      if (digit == 0 && ideal == -1) stage_bands[stage][3]++;
      residue = 2.0 * residue - digit * vref;
    end
  endtask

  always @(posedge clk) begin
    last_rise = $realtime;
    if (rst_n) begin
      if (^soc === 1'bx || soc !== (period == 0)) begin
        order_errors++;
        detail($sformatf("SOC %b at the edge ending period %0d at %t", soc, period, $realtime));
      end
      if (running) begin
        take_digit(d1h, d1l, 2 * period + 1);
        if (period == 5) begin
          finished_reference = reference_code();
          finished_expected = direct ? -1 : input_code(conversion_vin);
          finished = 1'b1;
          running = 1'b0;
        end
      end

      period = (period + 1) % 6;
      if (period == 0) begin
        running = 1'b1;
        next_digit = 1;
        conversion_vin = vin;
        residue = vin;
        if (direct) direct_index++;
      end
      if (period == 2 && !direct) begin
        next_stimulus++;
        if (next_stimulus < stimulus.size()) vin = stimulus[next_stimulus];
      end
    end
  end

  always @(negedge clk) begin
    last_fall = $realtime;
    if (rst_n) begin
      if (running && period >= 1) take_digit(d2h, d2l, 2 * period);

      if (^{code, valid} === 1'bx) begin
        valid_errors++;
        detail($sformatf("CODE %b VALID %b at %t", code, valid, $realtime));
      end else if (finished && period == 0) begin
        if (!valid) begin
          valid_errors++;
          detail($sformatf("no VALID after a conversion at %t", $realtime));
        end else begin
          conversions++;
          if (code != finished_reference) begin
            code_errors++;
            detail($sformatf("CODE %0d, digits give %0d, at %t", code, finished_reference, $realtime));
          end
          if (finished_expected >= 0 && code != finished_expected) begin
            input_errors++;
            detail($sformatf("CODE %0d, input gives %0d, at %t", code, finished_expected, $realtime));
          end
          if (!direct && code == 0) code_zero++;
          if (!direct && code == 1023) code_full++;
        end
        finished = 1'b0;
      end else if (valid) begin
        valid_errors++;
        detail($sformatf("VALID in period %0d at %t", period, $realtime));
      end
    end
  end

  // VALID one period wide, CODE steady while it is high
  realtime valid_rise = 0, code_change = 0;
  always @(posedge valid) valid_rise = $realtime;
  always @(code) code_change = $realtime;
  always @(negedge valid) begin
    if (rst_n && magnitude($realtime - valid_rise - clock_period) > 0.01) begin
      valid_errors++;
      detail($sformatf("VALID %t wide at %t", $realtime - valid_rise, $realtime));
    end
    if (code_change > valid_rise + 0.001 && code_change < $realtime - 0.001) begin
      valid_errors++;
      detail($sformatf("CODE changed under VALID at %t", code_change));
    end
  end

  // the model's SOC after a rising edge, its digits after the edge that they follow
  always @(soc) begin
    if (rst_n && ($realtime - last_rise <= 0.0 || $realtime - last_rise > decide_window
        || soc !== (period == 0))) begin
      order_errors++;
      detail($sformatf("SOC %b in period %0d, %t after the rising edge", soc, period, $realtime - last_rise));
    end
  end
  always @(model_d1h or model_d1l) begin
    if (rst_n && !direct && ($realtime - last_fall <= 0.0 || $realtime - last_fall > decide_window)) begin
      order_errors++;
      detail($sformatf("stage 1 decided %t after the falling edge", $realtime - last_fall));
    end
  end
  always @(model_d2h or model_d2l) begin
    if (rst_n && !direct && ($realtime - last_rise <= 0.0 || $realtime - last_rise > decide_window
        || period == 0)) begin
      order_errors++;
      detail($sformatf("stage 2 decided in period %0d, %t after the rising edge", period, $realtime - last_rise));
    end
  end

  // direct phase: random pairs, H without L among them, and one conversion at each end
  int pick_seed = 11;
  function automatic logic [1:0] pick_pair();
    if (direct_index == 1) return 2'b11;
    if (direct_index == 2) return 2'b00;
    return 2'($random(pick_seed));
  endfunction
  always @(negedge clk) if (direct && rst_n) begin
    #2 {bench_d1h, bench_d1l} = pick_pair();
  end
  always @(posedge clk) if (direct && rst_n) begin
    #2 if (period >= 1) {bench_d2h, bench_d2l} = pick_pair();
  end

  // sequence, with a limit on clock periods in case VALID never comes
  int limit;

  task automatic await_conversions(input int count);
    fork
      wait (conversions == count);
      begin
        repeat (limit) @(posedge clk);
        stalls = 1;
      end
    join_any
    disable fork;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    #1;
    vin = stimulus[0];
    limit = (stimulus.size() + direct_conversions + 10) * 6;
    #(3.3 * clock_period) rst_n = 1'b1;
    await_conversions(stimulus.size());

    // restart with the testbench's own digits
    #(clock_period / 3) rst_n = 1'b0;
    running = 1'b0;
    finished = 1'b0;
    period = 5;
    direct = 1'b1;
    #(2.5 * clock_period) rst_n = 1'b1;
    await_conversions(stimulus.size() + direct_conversions);

    if (stalls) detail("the run stopped at its limit of clock periods");
    $display("code_errors = %0d", code_errors);
    $display("input_errors = %0d", input_errors);
    $display("valid_errors = %0d", valid_errors);
    $display("order_errors = %0d", order_errors);
    $display("stalls = %0d", stalls);
    $display("conversions = %0d", conversions);
    $display("coverage: code_0 %0d code_1023 %0d", code_zero, code_full,
             " stage1_zero_for_plus %0d stage1_minus_for_zero %0d", stage_bands[1][0], stage_bands[1][1],
             " stage1_plus_for_zero %0d stage1_zero_for_minus %0d", stage_bands[1][2], stage_bands[1][3],
             " stage2_zero_for_plus %0d stage2_minus_for_zero %0d", stage_bands[2][0], stage_bands[2][1],
             " stage2_plus_for_zero %0d stage2_zero_for_minus %0d", stage_bands[2][2], stage_bands[2][3],
             " stage1_h_without_l %0d stage2_h_without_l %0d", h_without_l[1], h_without_l[2]);
    $finish;
  end

endmodule
