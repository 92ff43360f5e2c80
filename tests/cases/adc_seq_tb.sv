`timescale 1ns / 1ps
module adc_seq_tb;
  logic clk = 1'b1;
  logic rst_n = 1'b1;
  logic soc, last;

  adc_seq dut (.clk(clk), .rst_n(rst_n), .soc(soc), .last(last));

  always #5 clk = ~clk;

  task automatic show(input string tag);
    @(negedge clk);
    #1 $display("%s %b %b %b", tag, dut.step, soc, last);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1 $display("reset %b %b %b", dut.step, soc, last);
    #10 rst_n = 1'b1;
    repeat (7) show("run");

    // the two states outside the cycle, forced in turn
    @(posedge clk) force dut.step = 3'b010;
    @(posedge clk) release dut.step;
    repeat (3) show("from010");
    @(posedge clk) force dut.step = 3'b101;
    @(posedge clk) release dut.step;
    repeat (3) show("from101");
    $finish;
  end
endmodule
