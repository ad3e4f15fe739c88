// Model block bench
`timescale 1ns/1fs

module unit_tb;
  string name;

  // Filter under a current step
  real filter_current = 0.0;
  logic filter_sample = 1'b0;
  real filter_vin, filter_vctrl;
  loop_filter filter (.current(filter_current), .presetting(1'b0), .preset_level(0.0), .sample(filter_sample),
                      .vin(filter_vin), .vctrl(filter_vctrl));

  // Ring at forced VREG and VCTRL
  real ring_vreg = 0.0, ring_vctrl = 0.6, ring_scale = 1.0;
  logic ring_dead = 1'b1;
  logic ring_clk, ring_sample;
  real ring_hz;
  ring oscillator (.vreg(ring_vreg), .vctrl(ring_vctrl), .freq_scale(ring_scale), .dead(ring_dead),
                   .clk(ring_clk), .sample(ring_sample), .frequency(ring_hz));

  // Pump with forced UP and DN
  logic pump_up = 1'b0, pump_dn = 1'b0, pump_enable = 1'b0;
  logic [3:0] pump_code = 4'd0;
  real pump_a, pump_level;
  real pump_extra_a = 0.0;
  logic pump_presetting;
  charge_pump pump (.up(pump_up), .dn(pump_dn), .enable(pump_enable), .preset(1'b0), .psel(2'b00),
                    .icp(pump_code), .leak_extra_a(pump_extra_a), .current(pump_a), .presetting(pump_presetting),
                    .preset_level(pump_level));

  // Divider on a plain clock
  logic divider_clk = 1'b0, divider_enable = 1'b0;
  logic [2:0] divider_p = 3'd0;
  logic divider_fb;
  divider count_down (.clk(divider_clk), .enable(divider_enable), .div_p(divider_p), .fb(divider_fb));

  localparam real RING_SPAN_NS = 500.0;

  // PFD and lock window on two driven clocks
  logic ref_clk = 1'b0, fb_clk = 1'b0, detector_enable = 1'b0;
  logic detector_up, detector_dn, window_ok;
  pfd detector (.ref_clk(ref_clk), .fb_clk(fb_clk), .enable(detector_enable), .up(detector_up), .dn(detector_dn));
  lock_window window (.ref_clk(ref_clk), .fb_clk(fb_clk), .up(detector_up), .dn(detector_dn),
                      .enable(detector_enable), .phase_ok(window_ok));

  // Regulator after a code step
  logic supply_enable = 1'b0;
  logic [4:0] supply_band = 5'd0;
  logic supply_sample = 1'b0;
  real supply_v;
  regulator supply (.enable(supply_enable), .band(supply_band), .sample(supply_sample), .vreg(supply_v));

  // Filter held by the preset switch
  logic hold_on = 1'b0;
  logic hold_sample = 1'b0;
  real hold_vin, hold_vctrl;
  loop_filter held (.current(0.0), .presetting(hold_on), .preset_level(0.6), .sample(hold_sample),
                    .vin(hold_vin), .vctrl(hold_vctrl));

  real times_ns[6] = '{1.0, 5.0, 20.0, 100.0, 400.0, 2000.0};

  task filter_case();
    real amps;
    if (!$value$plusargs("amps=%f", amps)) $fatal(1, "unit_tb: no +amps");
    filter.initialize(0.0);
    filter_current = amps;
    for (int k = 0; k < 6; k++) begin
      #(times_ns[k] - (k ? times_ns[k - 1] : 0.0));
      filter_sample = ~filter_sample;
      #0;
      $display("value vctrl_%0d %.15e %.15e", k, times_ns[k] * 1e-9, filter_vctrl);
    end
  endtask

  task ring_case();
    real start_ns;
    int edges;
    if (!$value$plusargs("vreg=%f", ring_vreg)) $fatal(1, "unit_tb: no +vreg");
    if (!$value$plusargs("vctrl=%f", ring_vctrl)) $fatal(1, "unit_tb: no +vctrl");
    if (!$value$plusargs("scale=%f", ring_scale)) ring_scale = 1.0;
    ring_dead = 1'b0;
    #20;

    // Count rising edges over a fixed span
    edges = 0;
    fork
      forever @(posedge ring_clk) edges++;
      #(RING_SPAN_NS);
    join_any
    disable fork;
    $display("value frequency 0 %.15e", ring_hz);
    $display("value edge_rate 0 %.15e", edges / (RING_SPAN_NS * 1e-9));
  endtask

  task pump_case();
    int code;
    if (!$value$plusargs("code=%d", code)) $fatal(1, "unit_tb: no +code");
    if (!$value$plusargs("extra_a=%f", pump_extra_a)) pump_extra_a = 0.0;
    pump_code = code[3:0];
    #1 $display("value off 0 %.15e", pump_a);
    pump_enable = 1'b1;
    #1 $display("value idle 0 %.15e", pump_a);
    pump_up = 1'b1;
    #1 $display("value up 0 %.15e", pump_a);
    pump_up = 1'b0;
    pump_dn = 1'b1;
    #1 $display("value dn 0 %.15e", pump_a);
  endtask

  task divider_case();
    int ratio, clocks, first, second;
    logic was_high;
    if (!$value$plusargs("ratio=%d", ratio)) $fatal(1, "unit_tb: no +ratio");
    divider_p = 3'(ratio - 8);
    #1 divider_enable = 1'b1;
    clocks = 0;
    first = -1;
    second = -1;
    was_high = 1'b0;

    // Count clocks up to the first two rising FB edges
    for (int k = 0; k < 3 * ratio && second < 0; k++) begin
      #1 divider_clk = 1'b1;
      clocks++;
      #0;
      if (divider_fb && !was_high) begin
        if (first < 0) first = clocks;
        else second = clocks;
      end
      was_high = divider_fb;
      #1 divider_clk = 1'b0;
    end
    $display("value first 0 %0d", first);
    $display("value period 0 %0d", second - first);
  endtask

  // Time the UP and DN pulses of an edge pair and the window verdict
  real up_rise_ns = -1.0, up_fall_ns = -1.0, dn_rise_ns = -1.0, dn_fall_ns = -1.0;

  always @(posedge detector_up) up_rise_ns = $realtime;
  always @(negedge detector_up) up_fall_ns = $realtime;
  always @(posedge detector_dn) dn_rise_ns = $realtime;
  always @(negedge detector_dn) dn_fall_ns = $realtime;

  task detector_case();
    real lag_ns, ref_ns;
    if (!$value$plusargs("lag_ns=%f", lag_ns)) $fatal(1, "unit_tb: no +lag_ns");
    detector_enable = 1'b1;
    for (int k = 0; k < 3; k++) begin
      #(15.0);
      if (lag_ns > 0.0) begin
        ref_clk = 1'b1;
        ref_ns = $realtime;
        #(lag_ns) fb_clk = 1'b1;
      end
      else begin
        fb_clk = 1'b1;
        #(-lag_ns) ref_clk = 1'b1;
        ref_ns = $realtime;
      end
      #5;
      ref_clk = 1'b0;
      fb_clk = 1'b0;
    end
    #20;
    $display("value up_width 0 %.15e", (up_fall_ns - up_rise_ns) * 1e-9);
    $display("value dn_width 0 %.15e", (dn_fall_ns - dn_rise_ns) * 1e-9);
    $display("value up_rise 0 %.15e", (up_rise_ns - ref_ns) * 1e-9);
    $display("value phase_ok 0 %0d", window_ok);
  endtask

  // Sample the regulator through a band step, a second step while it settles, and off
  task regulator_case();
    real delay_ns, tau_ns;
    delay_ns = supply.parameter_set.vreg_delay_s * 1e9;
    tau_ns = supply.parameter_set.vreg_tau_s * 1e9;
    supply_band = 5'd3;
    supply_enable = 1'b1;
    supply.settle();
    $display("value start 0 %.15e", supply_v);
    supply_band = 5'd20;
    #(delay_ns / 2.0) supply_sample = ~supply_sample;
    #0 $display("value held %.15e %.15e", delay_ns * 0.5e-9, supply_v);
    #(delay_ns / 2.0 + tau_ns) supply_sample = ~supply_sample;
    #0 $display("value one_tau %.15e %.15e", (delay_ns + tau_ns) * 1e-9, supply_v);
    supply_band = 5'd10;
    #(delay_ns + tau_ns) supply_sample = ~supply_sample;
    #0 $display("value second %.15e %.15e", 2.0 * (delay_ns + tau_ns) * 1e-9, supply_v);
    supply_enable = 1'b0;
    #0 $display("value off 0 %.15e", supply_v);
  endtask

  // Enable the regulator and sample the string's rise, with a band step during it
  task start_case();
    real delay_ns, tau_ns;
    delay_ns = supply.parameter_set.vreg_start_delay_s * 1e9;
    tau_ns = supply.parameter_set.vreg_start_tau_s * 1e9;
    supply_band = 5'd10;
    supply_enable = 1'b1;
    #(delay_ns / 2.0) supply_sample = ~supply_sample;
    #0 $display("value dark %.15e %.15e", delay_ns * 0.5e-9, supply_v);
    #(delay_ns / 2.0 + tau_ns) supply_sample = ~supply_sample;
    #0 $display("value one_tau %.15e %.15e", (delay_ns + tau_ns) * 1e-9, supply_v);
    supply_band = 5'd12;
    #(tau_ns) supply_sample = ~supply_sample;
    #0 $display("value stepped %.15e %.15e", (delay_ns + 2.0 * tau_ns) * 1e-9, supply_v);
  endtask

  // Release the preset switch one time constant after closing it on an empty filter
  task preset_case();
    real tau_ns;
    tau_ns = held.parameter_set.preset_tau_s * 1e9;
    held.initialize(0.0);
    hold_on = 1'b1;
    #(tau_ns) hold_sample = ~hold_sample;
    #0 $display("value one_tau 0 %.15e", hold_vctrl);
  endtask

  // Release the preset switch on a settled filter and read VCTRL at the kick's time and later
  task kick_case();
    real kick_ns;
    kick_ns = held.parameter_set.preset_kick_s * 1e9;
    hold_on = 1'b1;
    held.initialize(0.6);
    #10 hold_on = 1'b0;
    #(kick_ns) hold_sample = ~hold_sample;
    #0 $display("value kick %.15e %.15e", kick_ns * 1e-9, hold_vctrl);
    #(200.0 - kick_ns) hold_sample = ~hold_sample;
    #0 $display("value later %.15e %.15e", 200e-9, hold_vctrl);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "unit_tb: no +case");
    wait (filter.parameter_set.loaded && oscillator.parameter_set.loaded && pump.parameter_set.loaded
          && detector.parameter_set.loaded && window.parameter_set.loaded && supply.parameter_set.loaded
          && held.parameter_set.loaded);
    #1;
    if (name == "filter") filter_case();
    else if (name == "ring") ring_case();
    else if (name == "pump") pump_case();
    else if (name == "divider") divider_case();
    else if (name == "detector") detector_case();
    else if (name == "regulator") regulator_case();
    else if (name == "start") start_case();
    else if (name == "preset") preset_case();
    else if (name == "kick") kick_case();
    else if (name != "params") $fatal(1, "unit_tb: unknown case %s", name);
    $display("unit_tb: done");
    $finish;
  end
endmodule
