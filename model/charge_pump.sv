// Charge pump
`timescale 1ns/1fs

module charge_pump (
  input  logic       up,
  input  logic       dn,
  input  logic       enable,
  input  logic       preset,
  input  logic [1:0] psel,
  input  logic [3:0] icp,
  input  real        leak_extra_a,
  output real        current,
  output logic       presetting,
  output real        preset_level
);
  model_parameters parameter_set();

  real sink_a, source_a;

  // Sum the switched currents, positive into VCTRL
  // Each direction carries its charge gain, because a short PFD pulse moves less charge than the DC current
  // times its width.
  always @(up or dn or enable or preset or icp or leak_extra_a or parameter_set.loaded)
    if (parameter_set.loaded) begin
      presetting = (preset === 1'b1);
      sink_a = 0.0;
      source_a = 0.0;
      if (enable === 1'b1 && !presetting) begin
        assert ((^icp) !== 1'bx) else $fatal(1, "charge_pump: ICP code %b unknown while enabled", icp);
        if (up === 1'b1) sink_a = parameter_set.pump_gain_up * parameter_set.icp_sink[icp];
        if (dn === 1'b1) source_a = parameter_set.pump_gain_dn * parameter_set.icp_source[icp];
      end
      current = source_a - sink_a + parameter_set.leak_a + leak_extra_a;
    end

  // Pick the preset tap, 2'b11 falls back to mid-supply as in the schematic
  always @(psel or parameter_set.loaded)
    if (parameter_set.loaded)
      case (psel)
        2'b01: preset_level = parameter_set.preset_level[0];
        2'b10: preset_level = parameter_set.preset_level[2];
        default: preset_level = parameter_set.preset_level[1];
      endcase

  initial begin
    current = 0.0;
    presetting = 1'b0;
    preset_level = 0.0;
  end
endmodule
