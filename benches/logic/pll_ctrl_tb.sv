// Closed-loop bench of the PLL control logic
`timescale 1ns/1fs

module pll_ctrl_tb;

  localparam real REF_PERIOD_NS = 20.0;
  localparam real REF_HZ = 50.0e6;
  localparam int START_CYCLES = 500;
  localparam int BAND_CYCLES = 400;
  localparam int TRIAL_CYCLES = 128;
  localparam int PRESET_CYCLES = 100;
  localparam int GAIN_CYCLES = 1024;
  localparam int LOCK_CYCLES = 96;
  localparam int LOCK_TIMEOUT_CYCLES = 500;
  localparam int GAIN_TARGET = 833;

  // A calibration has at most seven trials, two gain counts and the lock timeout
  localparam int CALIBRATION_LIMIT = 8000;
  localparam int RELOCK_LIMIT = 250;
  localparam int BENCH_LIMIT_CYCLES = 400000;

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] DIVIDE = 3'd1;
  localparam logic [2:0] BAND = 3'd2;
  localparam logic [2:0] CURRENT = 3'd3;
  localparam logic [2:0] STATUS = 3'd4;
  localparam logic [2:0] COUNT = 3'd5;
  localparam logic [2:0] GAIN = 3'd6;
  localparam logic [2:0] UNUSED = 3'd7;

  localparam int LOCK_BIT = 0;
  localparam int DONE_BIT = 1;
  localparam int FAIL_BIT = 2;
  localparam int LOST_BIT = 3;
  localparam int BAD_BIT = 4;

  // Bench signals
  logic ref_clk = 1'b0;
  logic rst_n;
  logic standby = 1'b0;
  logic [2:0] reg_addr = STATUS;
  logic [7:0] reg_wdata = 8'd0;
  logic reg_we = 1'b0;
  wire [7:0] reg_rdata;
  wire [4:0] band;
  wire [2:0] div_p;
  wire [3:0] icp;
  wire reg_en, div_en, cp_en, preset;
  wire [1:0] psel;
  wire phase_ok, lock, fb_clk;
  real freq_scale = 1.0;
  real leak_extra_a = 0.0;
  logic ring_dead = 1'b0;
  int cycle = 0;
  int start_entry = 0;

  pll_ctrl dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb_clk(fb_clk), .standby(standby),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .band(band), .div_p(div_p), .icp(icp),
    .reg_en(reg_en), .div_en(div_en), .cp_en(cp_en), .preset(preset), .psel(psel),
    .phase_ok(phase_ok), .lock(lock)
  );

  pll_model model (
    .ref_clk(ref_clk), .band(band), .div_p(div_p), .icp(icp),
    .reg_en(reg_en), .div_en(div_en), .cp_en(cp_en), .preset(preset), .psel(psel),
    .fb_clk(fb_clk), .phase_ok(phase_ok),
    .freq_scale(freq_scale), .leak_extra_a(leak_extra_a), .ring_dead(ring_dead)
  );

  // Assert reset with an edge at time zero, so the flip-flops see it
  initial rst_n = 1'b0;

  always #(REF_PERIOD_NS / 2.0) ref_clk = ~ref_clk;

  // Case bookkeeping
  int failures = 0;
  int cases = 0;
  int case_failures = 0;
  string case_name = "setup";

  task automatic begin_case(input string name);
    cases++;
    case_name = name;
    case_failures = 0;
    $display("case %0d %s, from %0.1f us", cases, name, $realtime / 1000.0);
  endtask

  task automatic end_case();
    if (case_failures == 0) $display("  %s passed", case_name);
    else $display("  %s failed %0d checks", case_name, case_failures);
  endtask

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      case_failures++;
      $display("FAIL %s: %s at %0.2f us", case_name, what, $realtime / 1000.0);
    end
  endtask

  // Model parameters used by the cases
  real icp_sink_a[16];
  real icp_source_a[16];
  real band_mid_hz[32];
  real window_ns = 0.0;
  real reset_pulse_ns = 0.0;
  int levels = 0;

  task automatic load_parameters();
    string path, line, key;
    int fd, count, code;
    real vreg_v;
    real f[12];
    bit sink_seen, source_seen, window_seen, reset_seen;
    int bands_seen;
    sink_seen = 0;
    source_seen = 0;
    window_seen = 0;
    reset_seen = 0;
    bands_seen = 0;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "bench: no +model_params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "bench: cannot open %s", path);
    while (!$feof(fd)) begin
      line = "";
      count = $fgets(line, fd);
      key = "";
      if (count > 0) count = $sscanf(line, "%s", key);
      if (key == "vctrl_levels") count = $sscanf(line, "%s %d", key, levels);
      else if (key == "icp_sink") begin
        count = $sscanf(line, "%s %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g", key,
                        icp_sink_a[0], icp_sink_a[1], icp_sink_a[2], icp_sink_a[3],
                        icp_sink_a[4], icp_sink_a[5], icp_sink_a[6], icp_sink_a[7],
                        icp_sink_a[8], icp_sink_a[9], icp_sink_a[10], icp_sink_a[11],
                        icp_sink_a[12], icp_sink_a[13], icp_sink_a[14], icp_sink_a[15]);
        sink_seen = (count == 17);
      end else if (key == "icp_source") begin
        count = $sscanf(line, "%s %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g %g", key,
                        icp_source_a[0], icp_source_a[1], icp_source_a[2], icp_source_a[3],
                        icp_source_a[4], icp_source_a[5], icp_source_a[6], icp_source_a[7],
                        icp_source_a[8], icp_source_a[9], icp_source_a[10], icp_source_a[11],
                        icp_source_a[12], icp_source_a[13], icp_source_a[14], icp_source_a[15]);
        source_seen = (count == 17);
      end else if (key == "window_s") begin
        count = $sscanf(line, "%s %g", key, window_ns);
        window_ns = window_ns * 1.0e9;
        window_seen = (count == 2);
      end else if (key == "pfd_reset_s") begin
        count = $sscanf(line, "%s %g", key, reset_pulse_ns);
        reset_pulse_ns = reset_pulse_ns * 1.0e9;
        reset_seen = (count == 2);
      end else if (key == "band") begin
        count = $sscanf(line, "%s %d %g %g %g %g %g %g %g %g %g %g %g %g %g", key, code, vreg_v,
                        f[0], f[1], f[2], f[3], f[4], f[5], f[6], f[7], f[8], f[9], f[10], f[11]);
        if (levels >= 3 && count == levels + 3 && code >= 0 && code < 32) begin
          band_mid_hz[code] = f[levels / 2];
          bands_seen++;
        end
      end
    end
    $fclose(fd);
    if (!(sink_seen && source_seen && window_seen && reset_seen && bands_seen == 32))
      $fatal(1, "bench: %s lacks pump currents, the window, the PFD reset or band rows", path);
    $display("bench parameters from %s: window %0.2f ns, pump %0.1f uA at code 7",
             path, window_ns, icp_sink_a[7] * 1.0e6);
  endtask

  // Register access through the bus
  // Drive the bus between the edges and hand it back to STATUS before the
  // falling edge, where the monitor reads the status bits.
  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    #2;
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(posedge ref_clk);
    #2;
    reg_we = 1'b0;
    reg_addr = STATUS;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    #2;
    reg_addr = address;
    #1;
    data = reg_rdata;
    reg_addr = STATUS;
  endtask

  // Edge counts and the phase of FB against REF
  longint ref_edges = 0;
  longint fb_edges = 0;
  realtime last_ref_rise = 0;
  real phase_error_ns = 0.0;

  always @(posedge ref_clk) begin
    cycle++;
    ref_edges++;
    last_ref_rise = $realtime;
  end

  always @(posedge fb_clk) begin
    real since;
    fb_edges++;
    since = $realtime - last_ref_rise;
    phase_error_ns = (since > REF_PERIOD_NS / 2.0) ? since - REF_PERIOD_NS : since;
  end

  // Sequence monitor, sampled mid-cycle
  logic [7:0] status_seen = 8'd0;
  bit start_before = 0;
  bit lock_before = 0;
  bit cp_before = 0;
  bit div_before = 0;
  bit reg_before = 0;
  bit preset_before = 0;
  logic [4:0] band_before = 5'd31;
  logic [1:0] psel_before = 2'b00;
  int restarts = 0;
  int lock_rises = 0;
  int lock_falls = 0;
  int closes = 0;
  int last_band_change = 0;
  int min_trial_spacing = 1 << 30;
  int level_start = 0;
  int low_hold = 0;
  int high_hold = 0;
  int mid_hold = 0;
  realtime release_time = 0;
  bit release_pending = 0;
  real first_fb_delay_ns = 0.0;
  bit sequence_checks = 1;

  always @(negedge ref_clk) begin
    bit start_now, search;
    if (reg_addr == STATUS) status_seen = reg_rdata;
    start_now = reg_en && preset && psel == 2'b00 && band == 5'd31 && !div_en && !cp_en
                && !status_seen[FAIL_BIT];

    // Count restarts and check the start wait
    if (start_now && !start_before) begin
      restarts++;
      start_entry = cycle;
      low_hold = 0;
      high_hold = 0;
      min_trial_spacing = 1 << 30;
    end
    if (div_en && !div_before && preset && sequence_checks)
      check(cycle - start_entry >= START_CYCLES, $sformatf("divider started %0d cycles into the start wait",
                                                           cycle - start_entry));

    // Check the spacing of the search trials
    search = div_en && preset && psel == 2'b00;
    if (search && band != band_before) begin
      if (div_before) begin
        if (cycle - last_band_change < min_trial_spacing) min_trial_spacing = cycle - last_band_change;
        if (sequence_checks)
          check(cycle - last_band_change >= BAND_CYCLES + TRIAL_CYCLES,
                $sformatf("band %0d followed band %0d after %0d cycles", band, band_before,
                          cycle - last_band_change));
      end
      last_band_change = cycle;
    end

    // Time the preset levels of the gain measurement
    if (psel != psel_before || preset != preset_before) begin
      if (preset_before && psel_before == 2'b01) low_hold = cycle - level_start;
      if (preset_before && psel_before == 2'b10) high_hold = cycle - level_start;
      if (preset_before && psel_before == 2'b00) mid_hold = cycle - level_start;
      level_start = cycle;
    end

    // Check that the pump and the divider start on one reference edge
    if (cp_en && !cp_before) begin
      if (sequence_checks) check(div_en && !div_before, "pump enabled without releasing the divider");
      if (sequence_checks) check(!preset, "pump enabled with the preset closed");
      release_time = last_ref_rise;
      release_pending = 1;
      if (preset_before) begin
        closes++;
        if (sequence_checks && (low_hold > 0 || high_hold > 0)) begin
          check(low_hold >= PRESET_CYCLES + GAIN_CYCLES, $sformatf("3/8 VDD held %0d cycles", low_hold));
          check(high_hold >= PRESET_CYCLES + GAIN_CYCLES, $sformatf("5/8 VDD held %0d cycles", high_hold));
        end
        if (sequence_checks) check(mid_hold >= PRESET_CYCLES, $sformatf("VDD/2 held %0d cycles before closing",
                                                                        mid_hold));
      end
    end
    // Check that the regulator comes up only at the top code, where the ring starts from rest
    if (reg_en && !reg_before) check(band == 5'd31, $sformatf("regulator enabled at band %0d", band));

    if (lock && !lock_before) lock_rises++;
    if (!lock && lock_before) lock_falls++;
    if (sequence_checks) check(!(lock && !cp_en), "lock asserted with the pump off");

    start_before = start_now;
    lock_before = lock;
    cp_before = cp_en;
    div_before = div_en;
    reg_before = reg_en;
    preset_before = preset;
    band_before = band;
    psel_before = psel;
  end

  // Check that the first FB edge after a release pairs with the next REF edge
  always @(posedge fb_clk)
    if (release_pending) begin
      release_pending = 0;
      first_fb_delay_ns = $realtime - release_time;
      if (sequence_checks)
        check(first_fb_delay_ns > 0.8 * REF_PERIOD_NS && first_fb_delay_ns < 1.2 * REF_PERIOD_NS,
              $sformatf("first FB edge %0.2f ns after the release", first_fb_delay_ns));
    end

  // Hold FB a set time off REF once the loop closes
  real offset_hold_ns = 0.0;

  always @(posedge cp_en)
    if (offset_hold_ns > 0.0)
      leak_extra_a = icp_sink_a[icp] * offset_hold_ns / REF_PERIOD_NS;
    else if (offset_hold_ns < 0.0)
      leak_extra_a = icp_source_a[icp] * offset_hold_ns / REF_PERIOD_NS;

  // Bound the whole run
  initial begin
    repeat (BENCH_LIMIT_CYCLES) @(posedge ref_clk);
    $fatal(1, "bench: %0d reference cycles passed without finishing", BENCH_LIMIT_CYCLES);
  end

  // Waiting helpers
  task automatic wait_cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic wait_lock(input int limit, output int waited);
    waited = -1;
    for (int i = 0; i < limit; i++) begin
      @(negedge ref_clk);
      if (lock) begin
        waited = i;
        break;
      end
    end
  endtask

  task automatic wait_unlock(input int limit, output int waited);
    waited = -1;
    for (int i = 0; i < limit; i++) begin
      @(negedge ref_clk);
      if (!lock) begin
        waited = i;
        break;
      end
    end
  endtask

  task automatic wait_close(input int limit, output int waited);
    int seen;
    seen = closes;
    waited = -1;
    for (int i = 0; i < limit; i++) begin
      @(negedge ref_clk);
      if (closes != seen) begin
        waited = i;
        break;
      end
    end
  endtask

  task automatic wait_restart(input int limit, output int waited);
    int seen;
    seen = restarts;
    waited = -1;
    for (int i = 0; i < limit; i++) begin
      @(negedge ref_clk);
      if (restarts != seen) begin
        waited = i;
        break;
      end
    end
  endtask

  task automatic wait_fail(input int limit, output int waited);
    waited = -1;
    for (int i = 0; i < limit; i++) begin
      @(negedge ref_clk);
      if (status_seen[FAIL_BIT]) begin
        waited = i;
        break;
      end
    end
  endtask

  task automatic reset_controller();
    @(negedge ref_clk);
    rst_n = 1'b0;
    standby = 1'b0;
    reg_we = 1'b0;
    reg_addr = STATUS;
    freq_scale = 1.0;
    leak_extra_a = 0.0;
    offset_hold_ns = 0.0;
    ring_dead = 1'b0;
    wait_cycles(4);
    @(negedge ref_clk);
    rst_n = 1'b1;

    // Let the reset synchroniser release the register block
    wait_cycles(3);
  endtask

  // Expected pump code for a gain count difference
  function automatic int expected_icp(input int difference);
    int code;
    code = $rtoi($floor(real'(GAIN_TARGET) / real'(difference) + 0.5)) - 1;
    if (code < 3) code = 3;
    if (code > 15) code = 15;
    return code;
  endfunction

  real target_hz;

  // Check a locked loop against the frequency, the registers and the gain
  task automatic check_locked(input int n);
    logic [7:0] value, gain_count, status;
    target_hz = n * REF_HZ;
    check(lock === 1'b1, "no lock");
    check(model.f_ring > 0.995 * target_hz && model.f_ring < 1.005 * target_hz,
          $sformatf("ring at %0.2f MHz for N = %0d", model.f_ring / 1.0e6, n));
    check(model.vctrl > 0.3 && model.vctrl < 0.9, $sformatf("VCTRL %0.3f V outside the window", model.vctrl));
    read_register(DIVIDE, value);
    check(value == n, $sformatf("DIVIDE reads %0d", value));
    read_register(COUNT, value);
    check(value >= 120 && value <= 136, $sformatf("count %0d of the chosen band", value));
    read_register(GAIN, gain_count);
    check(icp >= 3 && icp <= 15, $sformatf("pump code %0d", icp));
    if (gain_count > 0 && gain_count < 255)
      check(icp == expected_icp(gain_count), $sformatf("pump code %0d for a gain count of %0d, %0d expected",
                                                       icp, gain_count, expected_icp(gain_count)));
    read_register(BAND, value);
    check(value == band, $sformatf("BAND reads %0d with band %0d", value, band));
    read_register(CURRENT, value);
    check(value == icp, $sformatf("CURRENT reads %0d with code %0d", value, icp));
    read_register(STATUS, status);
    check(status[DONE_BIT] && !status[FAIL_BIT], $sformatf("STATUS %b", status));
    $display("  locked at N = %0d: band %0d, pump code %0d, gain count %0d, %0.2f MHz, VCTRL %0.3f V, FB %0.3f ns",
             n, band, icp, gain_count, model.f_ring / 1.0e6, model.vctrl, phase_error_ns);
  endtask

  // Start from reset and wait for lock
  task automatic cold_start(input int n, output int waited);
    reset_controller();
    if (n != 12) write_register(DIVIDE, 8'(n));
    wait_lock(CALIBRATION_LIMIT, waited);
    if (waited >= 0) $display("  lock %0.1f us after reset", (waited + 2) * REF_PERIOD_NS / 1000.0);
  endtask

  task automatic hold_lock(input int count, input string what);
    int falls;
    falls = lock_falls;
    wait_cycles(count);
    check(lock === 1'b1 && lock_falls == falls, $sformatf("lock not held %s", what));
  endtask

  // Cases
  int typical_icp = -1;
  int typical_gain = -1;
  int waited;
  logic [7:0] value, status;
  int restarts_before, falls_before, rises_before;
  logic [4:0] band_held;
  logic [3:0] icp_held;
  real vctrl_held;

  task automatic case_cold_start(input int n);
    int restarts_seen;
    begin_case($sformatf("cold_start_n%0d", n));
    cold_start(n, waited);
    check(waited >= 0, "no lock after the calibration");
    restarts_seen = restarts;
    if (waited >= 0) begin
      check_locked(n);
      check(min_trial_spacing >= BAND_CYCLES + TRIAL_CYCLES, "trials too close");
      hold_lock(2500, "for 50 us");
      check(restarts == restarts_seen, "calibration restarted in lock");
      check(phase_error_ns > -1.0 && phase_error_ns < 1.0, $sformatf("FB %0.3f ns from REF", phase_error_ns));
      read_register(STATUS, status);
      check(status == 8'b0000_0011, $sformatf("STATUS %b after 50 us of lock", status));
    end
    end_case();
  endtask

  task automatic case_registers();
    logic [4:0] band_now;
    logic [3:0] icp_now;
    logic [7:0] count_now, gain_now;
    begin_case("registers");
    band_now = band;
    icp_now = icp;
    falls_before = lock_falls;
    restarts_before = restarts;

    // Read the reset values and the chosen codes
    read_register(CONTROL, value);
    check(value == 8'h01, $sformatf("CONTROL reads %h", value));
    read_register(DIVIDE, value);
    check(value == 8'd12, $sformatf("DIVIDE reads %0d", value));
    read_register(COUNT, count_now);
    read_register(GAIN, gain_now);

    // Write the override codes without using them
    write_register(BAND, 8'd5);
    read_register(BAND, value);
    check(value == band_now, $sformatf("BAND reads %0d after an override write, %0d chosen", value, band_now));
    write_register(CURRENT, 8'd12);
    read_register(CURRENT, value);
    check(value == icp_now, $sformatf("CURRENT reads %0d after an override write, %0d chosen", value, icp_now));

    // Set and clear the override bits without recalibrating
    write_register(CONTROL, 8'h0d);
    read_register(CONTROL, value);
    check(value == 8'h0d, $sformatf("CONTROL reads %h after writing 0d", value));
    write_register(CONTROL, 8'h01);
    read_register(CONTROL, value);
    check(value == 8'h01, $sformatf("CONTROL reads %h after writing 01", value));
    check(band == band_now && icp == icp_now, "codes moved without a recalibration");

    // Refuse writes to read-only and unused addresses
    write_register(COUNT, 8'h55);
    read_register(COUNT, value);
    check(value == count_now, "COUNT took a write");
    read_register(STATUS, status);
    check(status[BAD_BIT], "COUNT write not flagged");
    write_register(STATUS, 8'h10);
    read_register(STATUS, status);
    check(!status[BAD_BIT], "bad write not cleared by writing one");
    write_register(GAIN, 8'haa);
    read_register(GAIN, value);
    check(value == gain_now, "GAIN took a write");
    write_register(UNUSED, 8'hff);
    read_register(UNUSED, value);
    check(value == 8'h00, $sformatf("unused address reads %h", value));
    read_register(STATUS, status);
    check(status[BAD_BIT], "unused address write not flagged");

    // Refuse codes out of range
    write_register(STATUS, 8'h10);
    write_register(BAND, 8'd32);
    read_register(STATUS, status);
    check(status[BAD_BIT], "BAND 32 not flagged");
    write_register(STATUS, 8'h10);
    write_register(CURRENT, 8'd16);
    read_register(STATUS, status);
    check(status[BAD_BIT], "CURRENT 16 not flagged");

    // Leave the read-only status bits alone
    write_register(STATUS, 8'h17);
    read_register(STATUS, status);
    check(status == 8'b0000_0011, $sformatf("STATUS %b after clearing", status));
    check(lock_falls == falls_before && restarts == restarts_before, "register writes disturbed the lock");

    // Disable and enable again
    write_register(CONTROL, 8'h00);
    wait_cycles(2);
    check(!reg_en && !div_en && !cp_en && !lock, "disable leaves a block running");
    read_register(CONTROL, value);
    check(value == 8'h00, $sformatf("CONTROL reads %h when disabled", value));
    read_register(STATUS, status);
    check(!status[LOST_BIT], "disable set lost lock");
    wait_cycles(200);
    write_register(CONTROL, 8'h01);
    wait_lock(CALIBRATION_LIMIT, waited);
    check(waited >= 0, "no lock after enabling again");
    if (waited >= 0) check_locked(12);
    end_case();
  endtask

  task automatic case_divide_refused();
    logic [7:0] refused[4];
    refused[0] = 8'd7;
    refused[1] = 8'd13;
    refused[2] = 8'd0;
    refused[3] = 8'd255;
    begin_case("divide_refused");
    falls_before = lock_falls;
    restarts_before = restarts;
    foreach (refused[i]) begin
      write_register(STATUS, 8'h10);
      write_register(DIVIDE, refused[i]);
      read_register(STATUS, status);
      check(status[BAD_BIT], $sformatf("DIVIDE %0d not flagged", refused[i]));
      read_register(DIVIDE, value);
      check(value == 8'd12, $sformatf("DIVIDE reads %0d after writing %0d", value, refused[i]));
      check(div_p == 3'd4, "divider modulus changed");
    end
    wait_cycles(100);
    check(lock && lock_falls == falls_before && restarts == restarts_before, "refused write disturbed the lock");
    write_register(STATUS, 8'h10);
    end_case();
  endtask

  task automatic case_standby_relock();
    bit stayed;
    real droop;
    begin_case("standby_relock");
    band_held = band;
    icp_held = icp;
    vctrl_held = model.vctrl;
    restarts_before = restarts;
    rises_before = lock_rises;
    standby = 1'b1;
    wait_cycles(4);
    check(!lock && !div_en && !cp_en, "standby not entered from lock");
    read_register(STATUS, status);
    check(!status[LOST_BIT], "standby set lost lock");

    // Hold standby for 100 us with the codes and VCTRL held
    stayed = 1;
    for (int i = 0; i < 5000; i++) begin
      @(negedge ref_clk);
      if (div_en || cp_en || lock || band != band_held || icp != icp_held || preset || !reg_en) stayed = 0;
    end
    check(stayed, "standby outputs moved");
    droop = model.vctrl - vctrl_held;
    check(droop > -0.01 && droop < 0.01, $sformatf("VCTRL moved %0.2f mV in standby", droop * 1.0e3));
    standby = 1'b0;
    wait_lock(RELOCK_LIMIT + 10, waited);
    check(waited >= 0 && waited <= RELOCK_LIMIT, $sformatf("relock after %0d cycles", waited));
    if (waited >= 0) $display("  relock %0.2f us after the request fell", waited * REF_PERIOD_NS / 1000.0);
    check(restarts == restarts_before, "standby led to a recalibration");
    check(band == band_held && icp == icp_held, "codes changed across standby");
    read_register(STATUS, status);
    check(!status[LOST_BIT], "lost lock set across standby");
    hold_lock(500, "after standby");
    end_case();
  endtask

  task automatic case_divide_write_locked();
    begin_case("divide_write_locked");
    falls_before = lock_falls;
    restarts_before = restarts;
    write_register(DIVIDE, 8'd10);
    wait_cycles(2);
    check(!lock, "lock held after a DIVIDE write");
    check(restarts == restarts_before + 1, "DIVIDE write did not restart the calibration");
    check(div_p == 3'd2, $sformatf("div_p %0d for N = 10", div_p));
    read_register(STATUS, status);
    check(!status[LOST_BIT], "DIVIDE write set lost lock");
    wait_lock(CALIBRATION_LIMIT, waited);
    check(waited >= 0, "no lock at the new N");
    if (waited >= 0) check_locked(10);
    end_case();
  endtask

  task automatic standby_request_during(input int delay, input string step);
    int closes_before;
    bit early_standby;
    write_register(CONTROL, 8'h03);
    wait_cycles(delay);
    standby = 1'b1;
    $display("  standby requested %0d cycles into the calibration (%s), band %0d", delay, step, band);
    closes_before = closes;
    rises_before = lock_rises;
    early_standby = 0;

    // Watch that the calibration runs to lock with the request held
    for (int i = 0; i < CALIBRATION_LIMIT; i++) begin
      @(negedge ref_clk);
      if (lock) break;
      if (closes != closes_before && !cp_en) early_standby = 1;
    end
    check(lock === 1'b1, $sformatf("no lock with standby requested in the %s", step));
    check(!early_standby, $sformatf("pump stopped before lock with standby requested in the %s", step));
    wait_cycles(4);
    check(!lock && !div_en && !cp_en, $sformatf("standby not entered at lock (%s)", step));
    read_register(STATUS, status);
    check(status[DONE_BIT] && !status[LOST_BIT], $sformatf("STATUS %b in standby", status));
    band_held = band;
    icp_held = icp;
    wait_cycles(500);
    standby = 1'b0;
    wait_lock(RELOCK_LIMIT + 10, waited);
    check(waited >= 0 && waited <= RELOCK_LIMIT, $sformatf("relock after %0d cycles (%s)", waited, step));
    check(band == band_held && icp == icp_held, "codes changed across standby");
  endtask

  task automatic case_standby_during_calibration();
    begin_case("standby_during_calibration");
    standby_request_during(50, "start wait");
    standby_request_during(START_CYCLES + BAND_CYCLES + TRIAL_CYCLES + 100, "second trial");
    standby_request_during(START_CYCLES + 4 * (BAND_CYCLES + TRIAL_CYCLES) + 20, "fifth trial");
    standby_request_during(START_CYCLES + 6 * (BAND_CYCLES + TRIAL_CYCLES) + 600, "gain count");
    read_register(STATUS, status);
    check(!status[LOST_BIT], "lost lock set");
    end_case();
  endtask

  task automatic case_frequency_step(input string name, input real scale);
    begin_case(name);
    cold_start(12, waited);
    check(waited >= 0, "no lock before the step");
    restarts_before = restarts;
    freq_scale = scale;
    $display("  ring frequency scaled by %0.4f in lock", scale);
    wait_unlock(2000, waited);
    check(waited >= 0, "lock held through the step");
    if (waited >= 0) $display("  lock dropped %0d cycles after the step", waited);
    read_register(STATUS, status);
    check(status[LOST_BIT], "lost lock not set");
    wait_cycles(2);
    check(restarts == restarts_before + 1, "no recalibration after the lost lock");
    wait_lock(CALIBRATION_LIMIT, waited);
    check(waited >= 0, "no lock after the recalibration");
    if (waited >= 0) check_locked(12);
    write_register(STATUS, 8'h08);
    read_register(STATUS, status);
    check(!status[LOST_BIT], "lost lock not cleared by writing one");
    end_case();
  endtask

  // Open the pump and hold the window high, so that only the count can see the offset
  task automatic case_frequency_offset();
    longint base;
    int deviation;
    begin_case("frequency_offset");
    cold_start(12, waited);
    check(waited >= 0, "no lock before the offset");
    restarts_before = restarts;
    wait_cycles(50);
    @(negedge ref_clk);
    base = ref_edges - fb_edges;
    sequence_checks = 0;
    force model.cp_en = 1'b0;
    force phase_ok = 1'b1;
    freq_scale = 1.005;
    $display("  pump opened, window held high, ring 0.5%% fast");
    wait_unlock(1000, waited);
    deviation = int'(base - (ref_edges - fb_edges));
    release model.cp_en;
    release phase_ok;
    sequence_checks = 1;
    check(waited >= 0, "lock held through a 0.5% slip");
    if (waited >= 0) $display("  lock dropped %0d cycles after the offset, %0d whole slips at the REF edge",
                              waited, deviation);

    // Two counts on the falling-edge grid take between one and two slips of 200 cycles
    check(waited >= 190 && waited <= 420, $sformatf("lock dropped %0d cycles after the offset", waited));
    read_register(STATUS, status);
    check(status[LOST_BIT], "lost lock not set");
    wait_lock(CALIBRATION_LIMIT, waited);
    check(waited >= 0, "no lock after the recalibration");
    check(restarts == restarts_before + 1, "lost lock did not recalibrate once");
    if (waited >= 0) check_locked(12);
    freq_scale = 1.0;
    end_case();
  endtask

  task automatic case_phase_drift();
    longint base;
    int moved_most, deviation;
    real target_a, error_at_drop;
    bit dropped;
    begin_case("phase_drift");
    cold_start(12, waited);
    check(waited >= 0, "no lock before the drift");
    restarts_before = restarts;
    wait_cycles(50);
    @(negedge ref_clk);
    base = ref_edges - fb_edges;
    moved_most = 0;
    dropped = 0;
    error_at_drop = 0.0;

    // Ramp the leak towards a 3 ns offset over 60 us
    target_a = icp_sink_a[icp] * 3.0 / REF_PERIOD_NS;
    for (int i = 1; i <= 3000 && !dropped; i++) begin
      leak_extra_a = target_a * i / 3000.0;
      @(negedge ref_clk);
      deviation = int'(ref_edges - fb_edges - base);
      if (deviation < 0) deviation = -deviation;
      if (deviation > moved_most) moved_most = deviation;
      if (!lock) begin
        dropped = 1;
        error_at_drop = phase_error_ns;
      end
    end
    check(dropped, "lock held while the phase left the window");
    check(moved_most <= 1, $sformatf("count difference moved by %0d", moved_most));
    if (dropped) begin
      $display("  lock dropped with FB %0.3f ns late, leak %0.2f uA, count moved %0d",
               error_at_drop, leak_extra_a * 1.0e6, moved_most);

      // UP is seen in the window once FB is later than the window less the PFD reset pulse
      check(error_at_drop > window_ns - reset_pulse_ns - 0.1,
            $sformatf("dropped with FB only %0.3f ns late", error_at_drop));
    end
    read_register(STATUS, status);
    check(status[LOST_BIT], "lost lock not set");
    leak_extra_a = 0.0;
    wait_lock(CALIBRATION_LIMIT, waited);
    check(waited >= 0, "no lock after the drift ended");
    check(restarts == restarts_before + 1, "lost lock did not recalibrate once");
    if (waited >= 0) check_locked(12);
    end_case();
  endtask

  task automatic case_held_offset(input string name, input real offset_ns);
    real error_seen;
    begin_case(name);
    reset_controller();
    offset_hold_ns = offset_ns;
    rises_before = lock_rises;
    wait_close(CALIBRATION_LIMIT, waited);
    check(waited >= 0, "loop never closed");
    restarts_before = restarts;
    $display("  leak %0.2f uA into VCTRL from the close", leak_extra_a * 1.0e6);
    wait_cycles(LOCK_TIMEOUT_CYCLES - 50);
    error_seen = phase_error_ns;
    $display("  FB %0.3f ns from REF before the lock timeout", error_seen);
    check(error_seen > offset_ns - 0.5 && error_seen < offset_ns + 0.5,
          $sformatf("loop held FB at %0.3f ns, not %0.1f ns", error_seen, offset_ns));
    wait_restart(100, waited);
    check(waited >= 0, "no recalibration after the lock timeout");
    check(lock_rises == rises_before, "lock reported with FB held off REF");
    read_register(STATUS, status);
    check(!status[LOST_BIT], "timeout set lost lock");
    offset_hold_ns = 0.0;
    leak_extra_a = 0.0;
    end_case();
  endtask

  task automatic check_failed_calibration(input string what);
    read_register(STATUS, status);
    check(status[FAIL_BIT] && !status[DONE_BIT] && !status[LOCK_BIT], $sformatf("STATUS %b %s", status, what));
    rises_before = lock_rises;
    restarts_before = restarts;
    for (int i = 0; i < 1000; i++) begin
      @(negedge ref_clk);
      if (cp_en || div_en) begin
        check(0, $sformatf("pump or divider on after the failure %s", what));
        break;
      end
    end
    check(lock_rises == rises_before && restarts == restarts_before, $sformatf("calibration went on %s", what));
  endtask

  task automatic case_dead_ring();
    begin_case("dead_ring");
    reset_controller();
    ring_dead = 1'b1;
    restarts_before = restarts;
    wait_fail(2 * (START_CYCLES + BAND_CYCLES + TRIAL_CYCLES) + 50, waited);
    check(waited >= 0, "no calibration failure with a dead ring");
    check(restarts == restarts_before + 1, $sformatf("%0d retries at the top code, one expected",
                                                     restarts - restarts_before));
    check_failed_calibration("with a dead ring");
    read_register(COUNT, value);
    check(value == 8'd0, $sformatf("COUNT reads %0d with a dead ring", value));
    ring_dead = 1'b0;
    end_case();
  endtask

  task automatic case_dead_ring_retry();
    begin_case("dead_ring_retry");
    reset_controller();
    ring_dead = 1'b1;
    restarts_before = restarts;
    wait_restart(START_CYCLES + BAND_CYCLES + TRIAL_CYCLES + 50, waited);
    check(waited >= 0, "no retry at the top code");
    wait_cycles(20);
    ring_dead = 1'b0;
    $display("  ring started %0d cycles into the retry", 20);
    wait_lock(CALIBRATION_LIMIT, waited);
    check(waited >= 0, "no lock after the retry");
    if (waited >= 0) check_locked(12);
    check(restarts == restarts_before + 1, "more than one retry");
    end_case();
  endtask

  task automatic case_out_of_range(input string name, input real scale, input int n);
    begin_case(name);
    target_hz = n * REF_HZ;
    if (scale > 1.0)
      check(band_mid_hz[0] * scale > 1.07 * target_hz,
            $sformatf("premise: band 0 reaches %0.1f MHz", band_mid_hz[0] * scale / 1.0e6));
    else
      check(band_mid_hz[31] * scale < 0.93 * target_hz,
            $sformatf("premise: band 31 reaches %0.1f MHz", band_mid_hz[31] * scale / 1.0e6));
    reset_controller();
    if (n != 12) write_register(DIVIDE, 8'(n));
    freq_scale = scale;
    wait_fail(CALIBRATION_LIMIT, waited);
    check(waited >= 0, "no calibration failure");
    if (waited >= 0) begin
      read_register(COUNT, value);
      $display("  failed at band %0d with a count of %0d", band, value);
      check(value < 120 || value > 136, $sformatf("count %0d is within the tolerance", value));
    end
    check_failed_calibration($sformatf("with the ring scaled by %0.2f", scale));
    freq_scale = 1.0;

    // Recover with a recalibration once the ring is back
    write_register(CONTROL, 8'h03);
    wait_lock(CALIBRATION_LIMIT, waited);
    check(waited >= 0, "no lock after recalibrating a recovered ring");
    end_case();
  endtask

  task automatic case_overrides();
    logic [4:0] chosen_band, forced_band;
    logic [3:0] chosen_icp, forced_icp;
    bit searched;
    begin_case("overrides");
    cold_start(12, waited);
    check(waited >= 0, "no lock before the override");
    chosen_band = band;
    chosen_icp = icp;
    forced_band = (chosen_band < 5'd31) ? chosen_band + 5'd1 : chosen_band - 5'd1;
    forced_icp = (chosen_icp <= 4'd12) ? chosen_icp + 4'd2 : chosen_icp - 4'd2;
    write_register(BAND, 8'(forced_band));
    write_register(CURRENT, 8'(forced_icp));
    write_register(CONTROL, 8'h0f);
    searched = 0;
    rises_before = lock_rises;
    for (int i = 0; i < CALIBRATION_LIMIT && lock_rises == rises_before; i++) begin
      @(negedge ref_clk);
      if (div_en && band != forced_band) searched = 1;
    end
    check(lock_rises == rises_before + 1, "no lock on the override codes");
    check(!searched, "band search ran under the override");
    check(band == forced_band, $sformatf("band %0d under an override of %0d", band, forced_band));
    check(icp == forced_icp, $sformatf("pump code %0d under an override of %0d", icp, forced_icp));
    read_register(BAND, value);
    check(value == forced_band, $sformatf("BAND reads %0d", value));
    read_register(CURRENT, value);
    check(value == forced_icp, $sformatf("CURRENT reads %0d", value));
    $display("  chosen band %0d and code %0d, forced band %0d and code %0d", chosen_band, chosen_icp,
             forced_band, forced_icp);

    // Drop the overrides and search again
    write_register(CONTROL, 8'h03);
    wait_lock(CALIBRATION_LIMIT, waited);
    check(waited >= 0, "no lock after the overrides were dropped");
    if (waited >= 0) check_locked(12);

    // Allow the next code, since a count of one either way can settle a near tie
    check(band + 1 >= chosen_band && band <= chosen_band + 1,
          $sformatf("search after the overrides chose band %0d, %0d before", band, chosen_band));
    end_case();
  endtask

  task automatic case_gain(input string name, input bit weaker);
    logic [7:0] gain_count;
    begin_case(name);
    check(typical_icp >= 0 && typical_gain > 0, "no +icp_typical and +gain_typical given");
    cold_start(12, waited);
    check(waited >= 0, "no lock");
    if (waited >= 0) check_locked(12);
    read_register(GAIN, gain_count);
    if (weaker) begin
      check(gain_count < typical_gain, $sformatf("gain count %0d, typical %0d", gain_count, typical_gain));
      check(icp > typical_icp, $sformatf("pump code %0d, typical %0d", icp, typical_icp));
    end else begin
      check(gain_count > typical_gain, $sformatf("gain count %0d, typical %0d", gain_count, typical_gain));
      check(icp < typical_icp, $sformatf("pump code %0d, typical %0d", icp, typical_icp));
    end
    hold_lock(500, "with the scaled gain");
    end_case();
  endtask

  task automatic case_reversed_gain();
    begin_case("reversed_gain");
    reset_controller();
    wait_fail(CALIBRATION_LIMIT, waited);
    check(waited >= 0, "no calibration failure with the frequency rising with VCTRL");
    read_register(GAIN, value);
    check(value == 8'd0, $sformatf("GAIN reads %0d for a negative difference", value));
    read_register(COUNT, value);
    check(value >= 120 && value <= 136, $sformatf("count %0d of the chosen band", value));
    check_failed_calibration("with the gain reversed");
    end_case();
  endtask

  // Run the suite named by +suite
  initial begin
    string suite;
    logic [7:0] gain_count;
    if (!$value$plusargs("suite=%s", suite)) suite = "main";
    void'($value$plusargs("icp_typical=%d", typical_icp));
    void'($value$plusargs("gain_typical=%d", typical_gain));
    load_parameters();
    $display("suite %s", suite);

    if (suite == "main") begin
      case_cold_start(8);
      case_cold_start(12);
      read_register(GAIN, gain_count);
      typical_icp = icp;
      typical_gain = gain_count;
      $display("typical pump code %0d, gain count %0d", typical_icp, typical_gain);
      case_registers();
      case_divide_refused();
      case_standby_relock();
      case_divide_write_locked();
      case_standby_during_calibration();
      case_frequency_step("frequency_step", 1.02);
      case_frequency_offset();
      case_phase_drift();
      case_held_offset("fb_late", 2.0);
      case_held_offset("fb_early", -2.0);
      case_dead_ring();
      case_dead_ring_retry();

      // Run FB three times too fast, or faster where the lowest band needs it
      case_out_of_range("fb_fast", (band_mid_hz[0] * 3.0 > 1.25 * 8 * REF_HZ) ? 3.0
                                   : 1.25 * 8 * REF_HZ / band_mid_hz[0], 8);

      // Slow the ring so that the top code runs 20% under 600 MHz
      case_out_of_range("calibration_impossible", 0.8 * 12 * REF_HZ / band_mid_hz[31], 12);
      case_overrides();
    end else if (suite == "weak_gain") begin
      case_gain("weak_gain", 1);
    end else if (suite == "strong_gain") begin
      case_gain("strong_gain", 0);
    end else if (suite == "reversed_gain") begin
      case_reversed_gain();
    end else begin
      $fatal(1, "bench: unknown suite %s", suite);
    end

    $display("bench ran %0.1f us", $realtime / 1000.0);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
