// Tristate phase-frequency detector
`timescale 1ns/1fs

module pfd (
  input  logic ref_clk,
  input  logic fb_clk,
  input  logic enable,
  output logic up,
  output logic dn
);
  model_parameters parameter_set();

  logic clear = 1'b0;
  wire reset = clear | ~enable;

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  // Delay the reset of both flip-flops against the dead zone
  always @(up or dn)
    clear <= #(parameter_set.pfd_reset_s * 1e9) (up & dn);

  always @(posedge ref_clk or posedge reset)
    if (reset) up <= 1'b0;
    else up <= 1'b1;

  always @(posedge fb_clk or posedge reset)
    if (reset) dn <= 1'b0;
    else dn <= 1'b1;
endmodule
