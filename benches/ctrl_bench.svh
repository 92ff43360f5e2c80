  // The including bench declares rst_n, soc, d1h, d1l, d2h and d2l before this file, because the
  // control's ports take them here.
  localparam real clock_period = 416.667;

  logic clk = 1'b0;
  real vdda = 1.8;

  always #(clock_period / 2) clk = ~clk;

  logic [9:0] code;
  logic valid;

  adc_ctrl dut (
    .clk(clk), .rst_n(rst_n), .soc(soc), .d1h(d1h), .d1l(d1l), .d2h(d2h), .d2l(d2l),
    .code(code), .valid(valid)
  );
