`timescale 1ns / 1ps
module ctrl_reset_tb;

  localparam int detail_limit = 10;

  logic rst_n = 1'b1;
  real vin = 0.123;
  logic soc, d1h, d1l, d2h, d2l;

  `include "ctrl_bench.svh"

  logic model_soc, model_d1h, model_d1l, model_d2h, model_d2l;

  adc_model model (
    .vin(vin), .vdda(vdda), .clk(clk), .rst_n(rst_n), .soc(model_soc),
    .d1h(model_d1h), .d1l(model_d1l), .d2h(model_d2h), .d2l(model_d2l)
  );

  // every input of the control is unknown until the first reset and while reset is asserted
  logic armed = 1'b0;
  assign soc = (armed && rst_n) ? model_soc : 1'bx;
  assign d1h = (armed && rst_n) ? model_d1h : 1'bx;
  assign d1l = (armed && rst_n) ? model_d1l : 1'bx;
  assign d2h = (armed && rst_n) ? model_d2h : 1'bx;
  assign d2l = (armed && rst_n) ? model_d2l : 1'bx;

  int unknown = 0;
  int valid_pulses = 0;

  // Outputs and registers are checked just after each clock edge and each assertion of reset.
  // Unknowns are found by XOR reduction, because $isunknown of a concatenation gives wrong
  // answers in Icarus 13.
  task automatic check();
    if (^{code, valid, dut.step, dut.partial, dut.even_held} === 1'bx) begin
      if (unknown < detail_limit) begin
        $display("detail: CODE %b VALID %b step %b partial %b even_held %b at %t",
                 code, valid, dut.step, dut.partial, dut.even_held, $realtime);
      end
      unknown++;
    end
  endtask

  always @(posedge clk or negedge clk) if (armed) #1 check();
  always @(negedge rst_n) begin
    armed = 1'b1;
    #0.5 check();
  end
  always @(posedge valid) valid_pulses++;

  task automatic conversions(input int count);
    valid_pulses = 0;
    fork
      wait (valid_pulses == count);
      repeat (6 * count + 12) @(posedge clk);
    join_any
    disable fork;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // first reset before the first clock edge
    #(0.24 * clock_period) rst_n = 1'b0;
    #(3.1 * clock_period) rst_n = 1'b1;
    conversions(3);

    // mid-conversion, 100 ns into period 3
    @(posedge model_soc);
    repeat (3) @(posedge clk);
    #100 rst_n = 1'b0;
    #(1.5 * clock_period) rst_n = 1'b1;
    conversions(2);

    // just after a rising edge in period 5, released just before a rising edge
    @(posedge model_soc);
    repeat (5) @(posedge clk);
    #0.2 rst_n = 1'b0;
    @(posedge clk);
    #(clock_period - 0.3) rst_n = 1'b1;
    conversions(2);

    $display("x_after_reset = %0d", unknown);
    $display("valid_after_reset = %0d", valid_pulses);
    $finish;
  end

endmodule
