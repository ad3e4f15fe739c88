// Drift bench
`timescale 1ns/1fs

module drift_tb;
  localparam real REF_NS = 20.0;
  localparam int CODES = 32;
  localparam int MAX_LEVELS = 16;
  localparam int PUMP_CODES = 16;
  localparam int RECORD_CYCLES = 25;

  int n, lock_limit_cycles, hold_cycles, ramp_cycles, after_cycles;
  int cycle = 0;
  int restarts = 0;
  bit ramping = 1'b0;
  bit lost = 1'b0;
  bit relocked = 1'b0;
  real fraction = 0.0;
  real reset_end_ns, lock_ns, ramp_start_ns, lost_ns, relock_ns;
  real lost_fraction, lost_vctrl;
  string drift_path;

  // Both ends of the drift: the calibration end is copied from the model when the ramp starts
  int end_levels;
  real start_hz[CODES][MAX_LEVELS];
  real end_hz[CODES][MAX_LEVELS];
  real start_sink[PUMP_CODES], start_source[PUMP_CODES];
  real end_sink[PUMP_CODES], end_source[PUMP_CODES];
  real start_leak, end_leak;
  real start_vdd, end_vdd;

  logic ref_clk = 1'b0;
  logic rst_n;
  logic standby = 1'b0;
  logic [2:0] reg_addr = 3'd4;
  logic [7:0] reg_wdata = 8'd0;
  logic reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic [2:0] div_p;
  logic [3:0] icp;
  logic reg_en, div_en, cp_en, preset, lock, fb_clk, phase_ok;
  logic [1:0] psel;
  real freq_scale = 1.0;
  real leak_extra_a = 0.0;
  logic ring_dead = 1'b0;

  pll_ctrl ctrl (.ref_clk(ref_clk), .rst_n(rst_n), .fb_clk(fb_clk), .standby(standby), .reg_addr(reg_addr),
                 .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata), .band(band), .div_p(div_p),
                 .icp(icp), .reg_en(reg_en), .div_en(div_en), .cp_en(cp_en), .preset(preset), .psel(psel),
                 .phase_ok(phase_ok), .lock(lock));

  pll_model dut (.ref_clk(ref_clk), .band(band), .div_p(div_p), .icp(icp), .reg_en(reg_en), .div_en(div_en),
                 .cp_en(cp_en), .preset(preset), .psel(psel), .fb_clk(fb_clk), .phase_ok(phase_ok),
                 .freq_scale(freq_scale), .leak_extra_a(leak_extra_a), .ring_dead(ring_dead));

  always #(REF_NS / 2) ref_clk = ~ref_clk;

  // Record the loop every half microsecond
  always @(posedge ref_clk) begin
    cycle++;
    if (cycle % RECORD_CYCLES == 0)
      $display("record %.4e %.5f %.5f %0d %0d %b %0d %.5f %.6e", $realtime * 1e-9, dut.vctrl, dut.vreg, band, icp,
               lock, ctrl.state, fraction, dut.f_ring);
  end

  // Log what the logic does once the ramp has started
  always @(ctrl.state)
    if (ramping) begin
      $display("event %.4f us state %0d band %0d icp %0d lock %b VCTRL %.4f fraction %.4f",
               ($realtime - ramp_start_ns) * 1e-3, ctrl.state, band, icp, lock, dut.vctrl, fraction);
      if (ctrl.state == 1) restarts++;
    end

  always @(negedge lock)
    if (ramping && !lost) begin
      lost = 1'b1;
      lost_ns = $realtime;
      lost_fraction = fraction;
      lost_vctrl = dut.vctrl;
    end

  always @(posedge lock)
    if (lost && !relocked) begin
      relocked = 1'b1;
      relock_ns = $realtime;
    end

  // Read one number of the drift file or stop
  function automatic real number(int fd, string key);
    string token;
    real value;
    int count;
    count = $fscanf(fd, "%s", token);
    if (count == 1) count = $sscanf(token, "%g", value);
    for (int i = 0; i < token.len() && count == 1; i++)
      if (!((token[i] >= "0" && token[i] <= "9") || token[i] == "." || token[i] == "e" || token[i] == "E"
            || token[i] == "+" || token[i] == "-")) count = 0;
    if (count != 1) $fatal(1, "drift_tb %s: unparsed value '%s' after %s", drift_path, token, key);
    return value;
  endfunction

  // Read the drift end: the band table on the model's levels, the pump currents and the leakage
  task read_drift();
    int fd, count, code;
    string key, rest;
    bit seen_band[CODES];
    bit seen_levels = 1'b0, seen_sink = 1'b0, seen_source = 1'b0, seen_leak = 1'b0, seen_vdd = 1'b0;
    if (!$value$plusargs("drift=%s", drift_path)) $fatal(1, "drift_tb: no +drift=PATH");
    fd = $fopen(drift_path, "r");
    if (fd == 0) $fatal(1, "drift_tb %s: cannot open the file", drift_path);
    forever begin
      count = $fscanf(fd, "%s", key);
      if (count != 1) $fatal(1, "drift_tb %s: file ends before its end line", drift_path);
      if (key == "#") begin
        count = $fgets(rest, fd);
        continue;
      end
      if (key == "end") break;
      if (key == "levels") begin
        end_levels = int'(number(fd, key));
        if (end_levels != dut.ring.levels)
          $fatal(1, "drift_tb %s: %0d levels, the model has %0d", drift_path, end_levels, dut.ring.levels);
        seen_levels = 1'b1;
      end
      else if (key == "band") begin
        if (!seen_levels) $fatal(1, "drift_tb %s: a band row comes before the levels", drift_path);
        code = int'(number(fd, key));
        if (code < 0 || code >= CODES || seen_band[code])
          $fatal(1, "drift_tb %s: band code %0d out of range or repeated", drift_path, code);
        seen_band[code] = 1'b1;
        for (int i = 0; i < end_levels; i++) begin
          end_hz[code][i] = number(fd, key);
          if (!(end_hz[code][i] > 1e6 && end_hz[code][i] < 1e10))
            $fatal(1, "drift_tb %s: band %0d frequency %g Hz out of range", drift_path, code, end_hz[code][i]);
        end
      end
      else if (key == "icp_sink") begin
        for (int i = 0; i < PUMP_CODES; i++) end_sink[i] = number(fd, key);
        seen_sink = 1'b1;
      end
      else if (key == "icp_source") begin
        for (int i = 0; i < PUMP_CODES; i++) end_source[i] = number(fd, key);
        seen_source = 1'b1;
      end
      else if (key == "leak_a") begin
        end_leak = number(fd, key);
        seen_leak = 1'b1;
      end
      else if (key == "vdd") begin
        end_vdd = number(fd, key);
        if (!(end_vdd > 0.9 && end_vdd < 1.5)) $fatal(1, "drift_tb %s: vdd %g V out of range", drift_path, end_vdd);
        seen_vdd = 1'b1;
      end
      else $fatal(1, "drift_tb %s: unknown key '%s'", drift_path, key);
    end
    $fclose(fd);
    if (!(seen_levels && seen_sink && seen_source && seen_leak && seen_vdd))
      $fatal(1, "drift_tb %s: levels, icp_sink, icp_source, leak_a or vdd missing", drift_path);
    for (int b = 0; b < CODES; b++)
      if (!seen_band[b]) $fatal(1, "drift_tb %s: band %0d missing", drift_path, b);
    for (int i = 0; i < PUMP_CODES; i++)
      if (!(end_sink[i] > 0.0 && end_sink[i] < 1e-3 && end_source[i] > 0.0 && end_source[i] < 1e-3))
        $fatal(1, "drift_tb %s: pump current of code %0d out of range", drift_path, i);
  endtask

  // Copy the calibration end from the running model
  task take_start();
    for (int b = 0; b < CODES; b++)
      for (int i = 0; i < end_levels; i++) start_hz[b][i] = dut.ring.table_hz[b * MAX_LEVELS + i];
    for (int i = 0; i < PUMP_CODES; i++) begin
      start_sink[i] = dut.charge_pump.parameter_set.icp_sink[i];
      start_source[i] = dut.charge_pump.parameter_set.icp_source[i];
    end
    start_leak = dut.charge_pump.parameter_set.leak_a;
    start_vdd = dut.loop_filter.parameter_set.vdd;
  endtask

  // Move the ring's table, the pump currents, the leakage and the filter's rails to a point of the ramp
  task apply(real x);
    fraction = x;
    for (int b = 0; b < CODES; b++)
      for (int i = 0; i < end_levels; i++)
        dut.ring.table_hz[b * MAX_LEVELS + i] = start_hz[b][i] + x * (end_hz[b][i] - start_hz[b][i]);
    for (int i = 0; i < PUMP_CODES; i++) begin
      dut.charge_pump.parameter_set.icp_sink[i] = start_sink[i] + x * (end_sink[i] - start_sink[i]);
      dut.charge_pump.parameter_set.icp_source[i] = start_source[i] + x * (end_source[i] - start_source[i]);
    end
    dut.charge_pump.parameter_set.leak_a = start_leak + x * (end_leak - start_leak);
    dut.loop_filter.parameter_set.vdd = start_vdd + x * (end_vdd - start_vdd);
  endtask

  task read_settings();
    real hold_us, ramp_us, after_us, lock_limit_us;
    if (!$value$plusargs("n=%d", n)) $fatal(1, "drift_tb: no +n");
    if (!$value$plusargs("lock_limit_us=%f", lock_limit_us)) $fatal(1, "drift_tb: no +lock_limit_us");
    if (!$value$plusargs("hold_us=%f", hold_us)) $fatal(1, "drift_tb: no +hold_us");
    if (!$value$plusargs("ramp_us=%f", ramp_us)) $fatal(1, "drift_tb: no +ramp_us");
    if (!$value$plusargs("after_us=%f", after_us)) $fatal(1, "drift_tb: no +after_us");
    if (n < 8 || n > 12) $fatal(1, "drift_tb: N %0d out of range", n);
    lock_limit_cycles = int'(lock_limit_us * 1e3 / REF_NS);
    hold_cycles = int'(hold_us * 1e3 / REF_NS);
    ramp_cycles = int'(ramp_us * 1e3 / REF_NS);
    after_cycles = int'(after_us * 1e3 / REF_NS);
    if (ramp_cycles < 1) $fatal(1, "drift_tb: the ramp needs at least one reference cycle");
  endtask

  initial rst_n = 1'b0;

  initial begin
    read_settings();
    wait (dut.ring.parameter_set.loaded && dut.charge_pump.parameter_set.loaded);
    #1;
    read_drift();

    // Release the reset and write DIVIDE
    repeat (4) @(posedge ref_clk);
    #(REF_NS / 4) rst_n = 1'b1;
    reset_end_ns = $realtime;
    repeat (3) @(negedge ref_clk);
    reg_addr = 3'd1;
    reg_wdata = 8'(n);
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
    reg_addr = 3'd4;
    $display("drift_tb: reset released, DIVIDE written to %0d", n);

    // Calibrate and lock at the first end
    lock_ns = -1.0;
    for (int k = 0; k < lock_limit_cycles && lock_ns < 0.0; k++) begin
      @(posedge ref_clk);
      if (lock === 1'b1) lock_ns = $realtime;
    end
    if (lock_ns < 0.0) begin
      $display("result lock_us none");
      $display("drift_tb: no lock within %0d reference cycles", lock_limit_cycles);
      $display("drift_tb: done");
      $finish;
    end
    $display("result lock_us %.6f", (lock_ns - reset_end_ns) * 1e-3);
    repeat (hold_cycles) @(posedge ref_clk);
    $display("result calibrated_band %0d", band);
    $display("result calibrated_icp %0d", icp);
    $display("result calibrated_vctrl %.6f", dut.vctrl);
    $display("result calibrated_lock %0d", lock === 1'b1);

    // Ramp to the second end one reference cycle at a time, then hold it
    take_start();
    ramp_start_ns = $realtime;
    ramping = 1'b1;
    $display("drift_tb: ramp starts on band %0d, VCTRL %g V", band, dut.vctrl);
    for (int k = 1; k <= ramp_cycles; k++) begin
      @(posedge ref_clk);
      apply(real'(k) / ramp_cycles);
    end
    $display("result ramp_end_vctrl %.6f", dut.vctrl);
    $display("result ramp_end_lock %0d", lock === 1'b1);
    repeat (after_cycles) @(posedge ref_clk);

    // Report the outcome
    @(negedge ref_clk);
    $display("result lock_held %0d", !lost);
    if (lost) begin
      $display("result lost_us %.6f", (lost_ns - ramp_start_ns) * 1e-3);
      $display("result lost_fraction %.6f", lost_fraction);
      $display("result lost_vctrl %.6f", lost_vctrl);
    end
    else begin
      $display("result lost_us none");
      $display("result lost_fraction none");
      $display("result lost_vctrl none");
    end
    if (relocked) $display("result relock_us %.6f", (relock_ns - lost_ns) * 1e-3);
    else $display("result relock_us none");
    $display("result restarts %0d", restarts);
    $display("result final_band %0d", band);
    $display("result final_icp %0d", icp);
    $display("result final_vctrl %.6f", dut.vctrl);
    $display("result final_lock %0d", lock === 1'b1);
    $display("result final_state %0d", ctrl.state);
    $display("result lost_lock_flag %0d", reg_rdata[3]);
    $display("result calibration_fail %0d", reg_rdata[2]);
    $display("drift_tb: done");
    $finish;
  end
endmodule
