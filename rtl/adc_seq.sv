module adc_seq (
  input  logic clk,
  input  logic rst_n,
  output logic soc,
  output logic last
);

  // Johnson counter: 000 is period 5, which reset holds so that stage 1 tracks the input, then
  // 001, 011, 111, 110 and 100 are periods 0 to 4. One bit changes a step, so the decoded SOC
  // and LAST cannot glitch. The unused states 010 and 101 would loop on each other, so the
  // first bit is also cleared from 010, and both return to the cycle within two periods.
  logic [2:0] step;

  // The clock is phase P4, and the flip-flops take its falling edge, just after the rising CLK
  // edge. SOC and LAST then change inside the non-overlap gap before P1 and stay steady through
  // every phase they are combined with.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= 3'b000;
    end else begin
      step <= {step[1:0], ~step[2] & (step[0] | ~step[1])};
    end
  end

  assign soc  = step[0] & ~step[1];
  assign last = ~step[2] & ~step[0];

endmodule
