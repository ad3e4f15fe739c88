// Phase step bench
`timescale 1ns/1fs

module step_response_tb;
  localparam real REF_NS = 20.0;
  localparam int ALIGN_CYCLES = 64;

  int band_code, icp_code, n, cycles;
  real vctrl_start, step_s;
  real period_ns, rise_ns, fb_first_ns, ref_first_ns;

  logic ref_clk = 1'b0;
  logic [4:0] band = 5'd0;
  logic [2:0] div_p = 3'd0;
  logic [3:0] icp = 4'd0;
  logic reg_en = 1'b0, div_en = 1'b0, cp_en = 1'b0, preset = 1'b0;
  logic [1:0] psel = 2'b00;
  logic fb_clk, phase_ok;
  real freq_scale = 1.0;
  real leak_extra_a = 0.0;
  logic ring_dead = 1'b0;

  pll_model dut (.ref_clk(ref_clk), .band(band), .div_p(div_p), .icp(icp), .reg_en(reg_en), .div_en(div_en),
                 .cp_en(cp_en), .preset(preset), .psel(psel), .fb_clk(fb_clk), .phase_ok(phase_ok),
                 .freq_scale(freq_scale), .leak_extra_a(leak_extra_a), .ring_dead(ring_dead));

  real ref_edge_ns[$];
  real fb_edge_ns[$];

  always @(posedge ref_clk) ref_edge_ns.push_back($realtime);
  always @(posedge fb_clk) fb_edge_ns.push_back($realtime);

  // Read the run settings
  task read_settings();
    if (!$value$plusargs("band=%d", band_code)) $fatal(1, "step_response_tb: no +band");
    if (!$value$plusargs("icp=%d", icp_code)) $fatal(1, "step_response_tb: no +icp");
    if (!$value$plusargs("n=%d", n)) $fatal(1, "step_response_tb: no +n");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "step_response_tb: no +cycles");
    if (!$value$plusargs("vctrl_start=%f", vctrl_start)) $fatal(1, "step_response_tb: no +vctrl_start");
    if (!$value$plusargs("step_s=%f", step_s)) $fatal(1, "step_response_tb: no +step_s");
    if (band_code < 0 || band_code > 31 || icp_code < 0 || icp_code > 15 || n < 8 || n > 12 || cycles < 1)
      $fatal(1, "step_response_tb: band %0d, icp %0d, n %0d or cycles %0d out of range", band_code, icp_code, n, cycles);
    if (step_s * 1e9 <= -REF_NS / 2 || step_s * 1e9 >= REF_NS / 2)
      $fatal(1, "step_response_tb: phase step %g s beyond half a reference period", step_s);
  endtask

  initial begin
    read_settings();
    band = band_code[4:0];
    icp = icp_code[3:0];
    div_p = 3'(n - 8);
    reg_en = 1'b1;

    // Start settled, with every filter node at the start voltage
    wait (dut.loop_filter.parameter_set.loaded && dut.regulator.parameter_set.loaded);
    #1;
    dut.regulator.settle();
    dut.loop_filter.initialize(vctrl_start);
    $display("step_response_tb: band %0d, icp %0d, N %0d, VCTRL %g V, step %g s", band_code, icp_code, n,
             vctrl_start, step_s);

    // Measure the free-running period
    repeat (4) @(posedge dut.ring_clk);
    rise_ns = $realtime;
    repeat (ALIGN_CYCLES) @(posedge dut.ring_clk);
    period_ns = ($realtime - rise_ns) / ALIGN_CYCLES;
    rise_ns = $realtime;
    fb_first_ns = rise_ns + n * period_ns;
    ref_first_ns = fb_first_ns - step_s * 1e9;
    $display("step_response_tb: ring period %g ns, first FB edge due at %g ns", period_ns, fb_first_ns);

    // Release the divider and the pump between ring edges, then start the reference
    @(negedge dut.ring_clk);
    div_en = 1'b1;
    cp_en = 1'b1;
    #(ref_first_ns - $realtime);
    repeat (cycles + 1) begin
      ref_clk = 1'b1;
      #(REF_NS / 2) ref_clk = 1'b0;
      #(REF_NS / 2);
    end

    // Report the error at each reference edge
    if (fb_edge_ns.size() < cycles) $fatal(1, "step_response_tb: %0d FB edges for %0d cycles", fb_edge_ns.size(), cycles);
    for (int k = 0; k < cycles; k++)
      $display("phase %0d %.6e %.6e", k, ref_edge_ns[k] * 1e-9, (fb_edge_ns[k] - ref_edge_ns[k]) * 1e-9);
    $display("step_response_tb: done, VCTRL %g V, ring %g Hz", dut.vctrl, dut.f_ring);
    $finish;
  end
endmodule
