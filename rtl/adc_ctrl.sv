module adc_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       soc,
  input  logic       d1h,
  input  logic       d1l,
  input  logic       d2h,
  input  logic       d2l,
  output logic [9:0] code,
  output logic       valid
);

  // Each pair is taken as H + L, which is D + 1. H without L cannot come from an intact pair, and
  // it counts as D = 0, as in the stage's DAC, which then connects both references. With every
  // digit offset by one the weights add 2047, so one more makes the 2048 of the equation.
  logic [1:0] odd_sum;
  logic [1:0] even_sum;
  logic [1:0] even_held;
  assign odd_sum  = d1h + d1l;
  assign even_sum = d2h + d2l;

  // stage 2 decides after the rising edge, so its pair is held from the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      even_held <= 2'd0;
    end else begin
      even_held <= even_sum;
    end
  end

  // D1 comes with SOC, D2 and D3 at the next edge, and so on to D10 and D11
  logic [2:0]  step;
  logic [9:0]  partial;
  logic [11:0] weighted;
  logic [11:0] rounded;
  assign weighted = {partial, 2'b00} + {even_held, 1'b0} + odd_sum;
  assign rounded  = weighted + 12'd1;

  // Eleven digits of -1 to +1 keep the rounded sum within 1 to 4095, so the code needs no clamp.
  // RST_N needs no synchroniser, because SOC is still low at the first edge after release, so no
  // register that counts leaves its reset value there, and even_held is not read before D2.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step    <= 3'd0;
      partial <= 10'd0;
      code    <= 10'd0;
      valid   <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (soc) begin
        step    <= 3'd1;
        partial <= {8'd0, odd_sum};
      end else if (step == 3'd5) begin
        step  <= 3'd0;
        code  <= rounded[11:2];
        valid <= 1'b1;
      end else if (step != 3'd0) begin
        step    <= step + 3'd1;
        partial <= weighted[9:0];
      end
    end
  end

endmodule
