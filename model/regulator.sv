// Band regulator
`timescale 1ns/1fs

module regulator (
  input  logic       enable,
  input  logic [4:0] band,
  input  logic       sample,
  output real        vreg
);
  model_parameters parameter_set();

  localparam int STEPS = 16;
  localparam real SETTLED_TAUS = 40.0;

  logic running = 1'b0;
  real enable_s = 0.0;
  real base_v = 0.0;
  real target_v = 0.0;
  real slow_v = 0.0;
  real slow_s = 0.0;
  real step_v[STEPS];
  real step_s[STEPS];
  int steps = 0;

  function real now_s();
    return $realtime * 1e-9;
  endfunction

  // Unit step response of the regulator: a delay, then two real poles
  function real response(real elapsed);
    real x, slow, fast;
    x = elapsed - parameter_set.vreg_delay_s;
    slow = parameter_set.vreg_tau_s;
    fast = parameter_set.vreg_fast_tau_s;
    if (x <= 0.0) return 0.0;
    if (x > SETTLED_TAUS * slow) return 1.0;
    if (slow - fast < 1e-6 * slow) return 1.0 - (1.0 + x / slow) * $exp(-x / slow);
    return 1.0 - (slow * $exp(-x / slow) - fast * $exp(-x / fast)) / (slow - fast);
  endfunction

  // Share of its level that the string has reached since enable: a delay, then one pole
  function real string_share(real t);
    real x;
    x = t - enable_s - parameter_set.vreg_start_delay_s;
    if (x <= 0.0) return 0.0;
    if (x > SETTLED_TAUS * parameter_set.vreg_start_tau_s) return 1.0;
    return 1.0 - $exp(-x / parameter_set.vreg_start_tau_s);
  endfunction

  // Slow part: a first-order lag of the level, from the feedback divider's creep
  function real slow_at(real t);
    real x;
    x = (t - slow_s) / parameter_set.vreg_creep_tau_s;
    if (x > SETTLED_TAUS) return target_v;
    return target_v + (slow_v - target_v) * $exp(-x);
  endfunction

  // VREG = string share x ((1 - creep share) x fast part + creep share x slow part)
  function real value_at(real t);
    real fast;
    if (!running) return 0.0;
    fast = base_v;
    for (int k = 0; k < steps; k++) fast += step_v[k] * response(t - step_s[k]);
    return string_share(t) * ((1.0 - parameter_set.vreg_creep_share) * fast
                              + parameter_set.vreg_creep_share * slow_at(t));
  endfunction

  // Fold the steps that have settled into the base level
  task fold(real t);
    int kept;
    kept = 0;
    for (int k = 0; k < steps; k++)
      if (response(t - step_s[k]) == 1.0) base_v += step_v[k];
      else begin
        step_v[kept] = step_v[k];
        step_s[kept] = step_s[k];
        kept++;
      end
    steps = kept;
  endtask

  // Start the string at enable, add a step at a code change, an unknown enable counting as off until reset
  task change();
    real t;
    t = now_s();
    if (enable === 1'b1) begin
      assert ((^band) !== 1'bx) else $fatal(1, "regulator: band code %b unknown while enabled", band);
      if (!running) begin
        running = 1'b1;
        enable_s = t;
        base_v = parameter_set.band_vreg[band];
        target_v = base_v;
        slow_v = 0.0;
        slow_s = t;
        steps = 0;
      end
      else if (parameter_set.band_vreg[band] != target_v) begin
        fold(t);
        if (steps == STEPS) $fatal(1, "regulator: more than %0d band steps settling at once", STEPS);
        step_v[steps] = parameter_set.band_vreg[band] - target_v;
        step_s[steps] = t;
        steps++;
        slow_v = slow_at(t);
        slow_s = t;
        target_v = parameter_set.band_vreg[band];
      end
    end
    else begin
      running = 1'b0;
      steps = 0;
    end
    vreg = value_at(t);
  endtask

  // Jump to the settled level, for benches that start in lock
  task settle();
    change();
    enable_s = now_s() - 1.0;
    base_v = target_v;
    slow_v = target_v;
    steps = 0;
    vreg = value_at(now_s());
  endtask

  initial begin
    vreg = 0.0;
    wait (parameter_set.loaded);
    change();
  end

  always @(band or enable)
    if (parameter_set.loaded) change();

  always @(sample)
    if (parameter_set.loaded) vreg = value_at(now_s());
endmodule
