module adc_seq (
  input  logic clk,
  input  logic rst_n,
  output logic soc,
  output logic last
);

  // step counts periods 5, 0, 1, 2, 3, 4 as 0 to 5, so that every flip-flop resets to zero
  logic [2:0] step;
  logic       last_n;

  // The clock is phase P4, and the flip-flops take its falling edge, just after the rising CLK
  // edge. SOC and LAST then change inside the non-overlap gap before P1 and stay steady through
  // every phase they are combined with. All flip-flops are of one kind on one clock net, to
  // avoid skew between them. Reset holds period 5, so stage 1 tracks the input.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step   <= 3'd0;
      soc    <= 1'b0;
      last_n <= 1'b0;
    end else begin
      step   <= (step == 3'd5) ? 3'd0 : step + 3'd1;
      soc    <= (step == 3'd0);
      last_n <= (step != 3'd5);
    end
  end

  assign last = !last_n;

endmodule
