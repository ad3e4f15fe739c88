// Cold start bench
`timescale 1ns/1fs

module cold_start_tb;
  localparam real REF_NS = 20.0;
  localparam int RECORD_CYCLES = 2;

  int n, lock_limit_cycles, standby_cycles, relock_limit_cycles;
  int cycle = 0;
  real reset_end_ns, lock_ns, standby_end_ns, relock_ns;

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

  // Record the loop every few reference cycles
  always @(posedge ref_clk) begin
    cycle++;
    if (cycle % RECORD_CYCLES == 0)
      $display("record %.4e %.5f %.5f %0d %0d %b %b %b %b %b %b %0d", $realtime * 1e-9, dut.vctrl, dut.vreg,
               band, icp, reg_en, div_en, cp_en, preset, standby, lock, ctrl.state);
  end

  task read_settings();
    real standby_us;
    if (!$value$plusargs("n=%d", n)) $fatal(1, "cold_start_tb: no +n");
    if (!$value$plusargs("standby_us=%f", standby_us)) $fatal(1, "cold_start_tb: no +standby_us");
    if (!$value$plusargs("lock_limit_cycles=%d", lock_limit_cycles)) $fatal(1, "cold_start_tb: no +lock_limit_cycles");
    if (n < 8 || n > 12) $fatal(1, "cold_start_tb: N %0d out of range", n);
    standby_cycles = int'(standby_us * 1e3 / REF_NS);
    relock_limit_cycles = lock_limit_cycles;
  endtask

  // Wait for lock, bounded by a count of reference cycles
  task wait_lock(input int limit, output real at_ns);
    at_ns = -1.0;
    for (int k = 0; k < limit && at_ns < 0.0; k++) begin
      @(posedge ref_clk);
      if (lock === 1'b1) at_ns = $realtime;
    end
  endtask

  // Drive the reset from unknown so that its falling edge reaches every flip-flop
  initial rst_n = 1'b0;

  initial begin
    read_settings();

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
    $display("cold_start_tb: reset released, DIVIDE written to %0d", n);

    wait_lock(lock_limit_cycles, lock_ns);
    @(negedge ref_clk);
    $display("result band %0d", band);
    $display("result icp %0d", icp);
    $display("result calibration_fail %0d", reg_rdata[2]);
    if (lock_ns < 0.0) begin
      $display("result lock_us none");
      $display("cold_start_tb: no lock within %0d reference cycles", lock_limit_cycles);
      $finish;
    end
    $display("result lock_us %.6f", (lock_ns - reset_end_ns) * 1e-3);
    $display("cold_start_tb: locked on band %0d, ICP code %0d, VCTRL %g V", band, icp, dut.vctrl);

    // Hold standby, then time the relock from its release
    repeat (20) @(posedge ref_clk);
    @(negedge ref_clk) standby = 1'b1;
    repeat (standby_cycles) @(posedge ref_clk);
    @(negedge ref_clk) standby = 1'b0;
    standby_end_ns = $realtime;
    $display("cold_start_tb: standby released, VCTRL %g V", dut.vctrl);
    wait_lock(relock_limit_cycles, relock_ns);
    if (relock_ns < 0.0) $display("result relock_us none");
    else $display("result relock_us %.6f", (relock_ns - standby_end_ns) * 1e-3);
    repeat (100) @(posedge ref_clk);
    $display("cold_start_tb: done");
    $finish;
  end
endmodule
