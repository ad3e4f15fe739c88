// Lock window
`timescale 1ns/1fs

module lock_window (
  input  logic ref_clk,
  input  logic fb_clk,
  input  logic up,
  input  logic dn,
  input  logic enable,
  output logic phase_ok
);
  model_parameters parameter_set();

  logic ref_late = 1'b0;
  logic fb_late = 1'b0;
  logic up_late = 1'b0;
  logic dn_late = 1'b0;

  initial phase_ok = 1'b0;

  // Delay both clocks by the window
  always @(ref_clk)
    ref_late <= #(parameter_set.window_s * 1e9) ref_clk;

  always @(fb_clk)
    fb_late <= #(parameter_set.window_s * 1e9) fb_clk;

  // Sample DN after each FB edge and carry it to the REF sample
  always @(posedge fb_late or negedge enable)
    if (enable !== 1'b1) dn_late <= 1'b0;
    else dn_late <= dn;

  always @(posedge ref_late or negedge enable)
    if (enable !== 1'b1) begin
      up_late <= 1'b0;
      phase_ok <= 1'b0;
    end
    else begin
      up_late <= up;
      phase_ok <= !up && !dn_late;
    end
endmodule
