// Passive loop filter
`timescale 1ns/1fs

module loop_filter (
  input  real  current,
  input  logic presetting,
  input  real  preset_level,
  input  logic sample,
  output real  vin,
  output real  vctrl
);
  model_parameters parameter_set();

  // Allow leakage to carry an idle node 10 mV past a rail, as it does from reset at 0 V
  localparam real RAIL_MARGIN = 0.01;

  // Node voltages: 0 behind R1 on C1, 1 the pump node on C2, 2 VCTRL on C3
  real node[3];
  real capacitance[3];
  real rate[3];
  real mode[3][3];
  real projection[3][3];
  real gain[3];
  real drive_a = 0.0;
  logic holding = 1'b0;
  real hold_v = 0.0;
  real kick_charge = 0.0;
  real last_s = 0.0;
  bit outside = 1'b0;

  function real now_s();
    return $realtime * 1e-9;
  endfunction

  // Find the modes of C dv/dt = G v + i once
  task find_modes();
    real g1, g3, b, c, root, mass;
    g1 = 1.0 / parameter_set.r1;
    g3 = 1.0 / parameter_set.r3;
    capacitance[0] = parameter_set.c1;
    capacitance[1] = parameter_set.c2;
    capacitance[2] = parameter_set.c3;

    // Take the two decaying rates from lambda^2 + b lambda + c, the third is the integrator
    b = g1 / capacitance[0] + (g1 + g3) / capacitance[1] + g3 / capacitance[2];
    c = g1 * g3 * (capacitance[0] + capacitance[1] + capacitance[2])
        / (capacitance[0] * capacitance[1] * capacitance[2]);
    root = $sqrt(b * b - 4.0 * c);
    rate[0] = 0.0;
    rate[1] = -(b + root) / 2.0;
    rate[2] = c / rate[1];

    // Build each mode from the first and last rows of G - lambda C, project with the C-weighted product
    for (int k = 0; k < 3; k++) begin
      mode[k][0] = 1.0;
      mode[k][1] = 1.0 + rate[k] * capacitance[0] / g1;
      mode[k][2] = mode[k][1] * g3 / (g3 + rate[k] * capacitance[2]);
      mass = 0.0;
      for (int j = 0; j < 3; j++) mass += capacitance[j] * mode[k][j] * mode[k][j];
      for (int j = 0; j < 3; j++) projection[k][j] = capacitance[j] * mode[k][j] / mass;
      gain[k] = mode[k][1] / mass;
    end

    // Size the preset switch's charge so that VCTRL moves by preset_kick_v at preset_kick_s after the release
    kick_charge = parameter_set.preset_kick_v / vctrl_per_coulomb(parameter_set.preset_kick_s);
  endtask

  // VCTRL a time t after a unit charge lands on the pump node
  function real vctrl_per_coulomb(real t);
    real sum;
    sum = 0.0;
    for (int k = 0; k < 3; k++) sum += gain[k] * mode[k][2] * $exp(rate[k] * t);
    return sum;
  endfunction

  // Advance every node exactly over a span of constant drive
  task advance(real t);
    real span, growth, decay1, decay2, a0, a1, a2;
    span = t - last_s;
    if (span <= 0.0) return;
    last_s = t;
    if (holding) begin
      growth = $exp(-span / parameter_set.preset_tau_s);
      node[0] = hold_v + (node[0] - hold_v) * growth;
      node[1] = hold_v + (node[1] - hold_v) * growth;
      node[2] = hold_v + (node[2] - hold_v) * growth;
      return;
    end

    // Integrate the charge on the common mode and decay the other two
    a0 = projection[0][0] * node[0] + projection[0][1] * node[1] + projection[0][2] * node[2]
       + gain[0] * drive_a * span;
    decay1 = $exp(rate[1] * span);
    a1 = (projection[1][0] * node[0] + projection[1][1] * node[1] + projection[1][2] * node[2]) * decay1
       + gain[1] * drive_a * (decay1 - 1.0) / rate[1];
    decay2 = $exp(rate[2] * span);
    a2 = (projection[2][0] * node[0] + projection[2][1] * node[1] + projection[2][2] * node[2]) * decay2
       + gain[2] * drive_a * (decay2 - 1.0) / rate[2];
    node[0] = a0 * mode[0][0] + a1 * mode[1][0] + a2 * mode[2][0];
    node[1] = a0 * mode[0][1] + a1 * mode[1][1] + a2 * mode[2][1];
    node[2] = a0 * mode[0][2] + a1 * mode[1][2] + a2 * mode[2][2];
  endtask

  // Publish the pump node and VCTRL
  task publish();
    vin = node[1];
    vctrl = node[2];
    if (vctrl < -RAIL_MARGIN || vctrl > parameter_set.vdd + RAIL_MARGIN) begin
      if (!outside) $error("loop_filter: VCTRL %g V outside the rails", vctrl);
      outside = 1'b1;
    end
    else outside = 1'b0;
  endtask

  // Set every node to one voltage, for benches that start from a known state
  task initialize(real v);
    for (int j = 0; j < 3; j++) node[j] = v;
    last_s = now_s();
    publish();
  endtask

  initial begin
    for (int j = 0; j < 3; j++) node[j] = 0.0;
    vin = 0.0;
    vctrl = 0.0;
    wait (parameter_set.loaded);
    find_modes();
    last_s = now_s();
    drive_a = current;
    holding = presetting;
    hold_v = preset_level;
  end

  // Change the drive at a pump or preset event, and put the switch's charge on the pump node when the preset opens
  always @(current or presetting or preset_level)
    if (parameter_set.loaded) begin
      advance(now_s());
      if (holding && presetting !== 1'b1) node[1] += kick_charge / capacitance[1];
      drive_a = current;
      holding = presetting;
      hold_v = preset_level;
      publish();
    end

  always @(sample)
    if (parameter_set.loaded) begin
      advance(now_s());
      publish();
    end
endmodule
