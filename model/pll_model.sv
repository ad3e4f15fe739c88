// Eight-phase PLL model
`timescale 1ns/1fs

module pll_model (
  input  logic       ref_clk,
  input  logic [4:0] band,
  input  logic [2:0] div_p,
  input  logic [3:0] icp,
  input  logic       reg_en, div_en, cp_en, preset,
  input  logic [1:0] psel,
  output logic       fb_clk,
  output logic       phase_ok,
  input  real        freq_scale,
  input  real        leak_extra_a,
  input  logic       ring_dead
);
  real vreg, vin, vctrl, f_ring;
  real pump_a, preset_v;
  logic ring_clk, sample, up, dn, presetting;

  regulator regulator (.enable(reg_en), .band(band), .sample(sample), .vreg(vreg));

  ring ring (.vreg(vreg), .vctrl(vctrl), .freq_scale(freq_scale), .dead(ring_dead),
             .clk(ring_clk), .sample(sample), .frequency(f_ring));

  divider divider (.clk(ring_clk), .enable(div_en), .div_p(div_p), .fb(fb_clk));

  pfd pfd (.ref_clk(ref_clk), .fb_clk(fb_clk), .enable(cp_en), .up(up), .dn(dn));

  charge_pump charge_pump (.up(up), .dn(dn), .enable(cp_en), .preset(preset), .psel(psel), .icp(icp),
                           .leak_extra_a(leak_extra_a), .current(pump_a), .presetting(presetting),
                           .preset_level(preset_v));

  loop_filter loop_filter (.current(pump_a), .presetting(presetting), .preset_level(preset_v),
                           .sample(sample), .vin(vin), .vctrl(vctrl));

  lock_window lock_window (.ref_clk(ref_clk), .fb_clk(fb_clk), .up(up), .dn(dn), .enable(cp_en),
                           .phase_ok(phase_ok));

  // Check the controls on every reference edge
  wire [18:0] controls = {reg_en, div_en, cp_en, preset, psel, band, div_p, icp, ring_dead};

  always @(negedge ref_clk) begin
    assert ((^controls) !== 1'bx) else $error("pll_model: unknown control %b", controls);
    assert (freq_scale > 0.0) else $error("pll_model: freq_scale %g not positive", freq_scale);
  end
endmodule
