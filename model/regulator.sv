// Band regulator
`timescale 1ns/1fs

module regulator (
  input  logic       enable,
  input  logic [4:0] band,
  input  logic       sample,
  output real        vreg
);
  model_parameters parameter_set();

  real start_v = 0.0;
  real target_v = 0.0;
  real start_s = 0.0;

  function real now_s();
    return $realtime * 1e-9;
  endfunction

  // Settle first-order from the last step, and stop computing once settled
  function real value_at(real t);
    real elapsed;
    elapsed = (t - start_s) / parameter_set.vreg_tau_s;
    if (elapsed > 40.0) return target_v;
    return target_v + (start_v - target_v) * $exp(-elapsed);
  endfunction

  // Restart the settling at a code or enable change, an unknown enable counting as off until reset
  task step();
    if (enable === 1'b1) begin
      assert ((^band) !== 1'bx) else $fatal(1, "regulator: band code %b unknown while enabled", band);
      start_v = value_at(now_s());
      target_v = parameter_set.band_vreg[band];
    end
    else begin
      start_v = 0.0;
      target_v = 0.0;
    end
    start_s = now_s();
    vreg = start_v;
  endtask

  // Jump to the settled level, for benches that start in lock
  task settle();
    step();
    start_v = target_v;
    vreg = target_v;
  endtask

  initial begin
    vreg = 0.0;
    wait (parameter_set.loaded);
    step();
  end

  always @(band or enable)
    if (parameter_set.loaded) step();

  always @(sample)
    if (parameter_set.loaded) vreg = value_at(now_s());
endmodule
