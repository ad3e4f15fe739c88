// Coupled ring oscillator
`timescale 1ns/1fs

module ring (
  input  real  vreg,
  input  real  vctrl,
  input  real  freq_scale,
  input  logic dead,
  output logic clk,
  output logic sample,
  output real  frequency
);
  model_parameters parameter_set();

  localparam int CODES = 32;
  localparam int MAX_LEVELS = 16;

  // Stop below the lowest tap, so that a disabled regulator stops the ring
  localparam real VREG_STOP = 0.4;
  localparam real POLL_NS = 10.0;

  int levels;
  real level[MAX_LEVELS];
  real level_span[MAX_LEVELS];
  real tap[CODES];
  real tap_span[CODES];
  real table_hz[CODES * MAX_LEVELS];
  int row = 0;
  int segment = 0;
  real half_ns;

  // Copy the table once so that the edge loop reads local arrays only
  task load();
    levels = parameter_set.levels;
    for (int i = 0; i < levels; i++) level[i] = parameter_set.vctrl_level[i];
    for (int i = 0; i + 1 < levels; i++) level_span[i] = level[i + 1] - level[i];
    for (int b = 0; b < CODES; b++) begin
      tap[b] = parameter_set.band_vreg[b];
      for (int i = 0; i < levels; i++) table_hz[b * MAX_LEVELS + i] = parameter_set.band_freq[b][i];
    end
    for (int b = 0; b + 1 < CODES; b++) tap_span[b] = tap[b + 1] - tap[b];
  endtask

  // Interpolate in VCTRL within a band row and in VREG between rows, linear beyond the outer points
  function real oscillation(real supply, real v);
    real along, across, low_hz, high_hz;
    int base;
    while (segment > 0 && v < level[segment]) segment--;
    while (segment < levels - 2 && v > level[segment + 1]) segment++;
    along = (v - level[segment]) / level_span[segment];

    if (supply < tap[0]) begin
      low_hz = table_hz[segment] + along * (table_hz[segment + 1] - table_hz[segment]);
      return low_hz * supply / tap[0];
    end
    while (row > 0 && supply < tap[row]) row--;
    while (row < CODES - 2 && supply > tap[row + 1]) row++;
    across = (supply - tap[row]) / tap_span[row];

    base = row * MAX_LEVELS + segment;
    low_hz = table_hz[base] + along * (table_hz[base + 1] - table_hz[base]);
    base += MAX_LEVELS;
    high_hz = table_hz[base] + along * (table_hz[base + 1] - table_hz[base]);
    return low_hz + across * (high_hz - low_hz);
  endfunction

  // Place each edge after half a period of the present frequency
  initial begin
    clk = 1'b0;
    sample = 1'b0;
    frequency = 0.0;
    wait (parameter_set.loaded);
    load();
    forever begin
      if (dead !== 1'b0 || vreg < VREG_STOP) begin
        frequency = 0.0;
        sample = ~sample;
        #(POLL_NS);
      end
      else begin
        frequency = oscillation(vreg, vctrl) * freq_scale;
        if (!(frequency > 0.0))
          $fatal(1, "ring: frequency %g Hz at VREG %g V, VCTRL %g V", frequency, vreg, vctrl);
        half_ns = 0.5e9 / frequency;
        clk = 1'b1;
        #(half_ns);
        clk = 1'b0;
        sample = ~sample;
        #(half_ns);
      end
    end
  end
endmodule
