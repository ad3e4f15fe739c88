// Reset test of the PLL control logic
`timescale 1ns/1fs

module reset_tb;

  localparam real REF_PERIOD_NS = 20.0;
  localparam int OUTPUT_BITS = 19;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;
  logic fb_clk = 1'b0;
  logic standby = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic reg_we = 1'b0;
  logic phase_ok = 1'b0;
  wire [7:0] reg_rdata;
  wire [4:0] band;
  wire [2:0] div_p;
  wire [3:0] icp;
  wire reg_en, div_en, cp_en, preset, lock;
  wire [1:0] psel;

  pll_ctrl dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb_clk(fb_clk), .standby(standby),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .band(band), .div_p(div_p), .icp(icp),
    .reg_en(reg_en), .div_en(div_en), .cp_en(cp_en), .preset(preset), .psel(psel),
    .phase_ok(phase_ok), .lock(lock)
  );

  always #(REF_PERIOD_NS / 2.0) ref_clk = ~ref_clk;

  // Output bits that were ever unknown, and read data for each address
  bit unknown_output[OUTPUT_BITS];
  bit unknown_read[8][8];

  function automatic bit unknown(input logic value);
    return value === 1'bx || value === 1'bz;
  endfunction

  // Check every output bit and every register read
  task automatic check_outputs(input string moment);
    logic [OUTPUT_BITS-1:0] outputs;
    int found;
    found = 0;
    outputs = {band, div_p, icp, reg_en, div_en, cp_en, preset, psel, lock};
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (unknown(outputs[i])) begin
        unknown_output[i] = 1;
        found++;
      end
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #1;
      for (int i = 0; i < 8; i++)
        if (unknown(reg_rdata[i])) begin
          unknown_read[address][i] = 1;
          found++;
        end
    end
    reg_addr = 3'd0;
    $display("%s: %0d unknown output bits, band %b, div_p %b, icp %b, enables %b%b%b%b, psel %b, lock %b",
             moment, found, band, div_p, icp, reg_en, div_en, cp_en, preset, psel, lock);
  endtask

  initial begin
    int total;
    $display("reset test of pll_ctrl");

    // Assert reset with every input driven, then release it between edges
    #(REF_PERIOD_NS * 0.75);
    rst_n = 1'b0;
    #1;
    check_outputs("reset asserted");
    repeat (4) @(posedge ref_clk);
    #1;
    check_outputs("four edges in reset");
    @(negedge ref_clk);
    rst_n = 1'b1;
    #1;
    check_outputs("reset released");

    // Check after the first reference edges, through the reset synchroniser
    for (int edges = 1; edges <= 4; edges++) begin
      @(posedge ref_clk);
      #1;
      check_outputs($sformatf("edge %0d after release", edges));
    end
    repeat (200) @(posedge ref_clk);
    #1;
    check_outputs("edge 204 after release");

    total = 0;
    foreach (unknown_output[i]) total += unknown_output[i];
    foreach (unknown_read[address, i]) total += unknown_read[address][i];
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
