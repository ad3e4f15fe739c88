// Feedback divider
`timescale 1ns/1fs

module divider (
  input  logic       clk,
  input  logic       enable,
  input  logic [2:0] div_p,
  output logic       fb
);
  int count = 0;
  int modulus = 8;

  initial fb = 1'b0;

  // Count ring edges, FB rising on the Nth and falling halfway
  always @(posedge clk or negedge enable)
    if (enable !== 1'b1) begin
      count = 0;
      fb = 1'b0;
      modulus = 8 + div_p;
    end
    else begin
      assert ((^div_p) !== 1'bx) else $fatal(1, "divider: modulus code %b unknown while enabled", div_p);
      if (count == 0) modulus = 8 + div_p;
      count++;
      if (count == modulus) begin
        fb = 1'b1;
        count = 0;
      end
      else if (count == modulus / 2) fb = 1'b0;
    end
endmodule
