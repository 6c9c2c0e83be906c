// Reset test: no output of islenta_logic may be unknown after reset.
`timescale 1ns / 1ps

module reset_tb;
  import islenta_regs_pkg::*;

  localparam int unsigned Seed = 20;
  localparam int unsigned ResetCycles = 8;

  logic         clk_i = 1'b0;
  logic         rst_ni;
  logic         psel_i;
  logic         penable_i;
  logic         pwrite_i;
  logic [7:0]   paddr_i;
  logic [31:0]  pwdata_i;
  logic [31:0]  prdata_o;
  logic         pready_o;
  logic         pslverr_o;
  logic [383:0] word_i;
  logic [14:0]  dac0_u_o, dac1_u_o, dac2_u_o;
  logic [3:0]   dac0_b_o, dac1_b_o, dac2_b_o;
  logic [1:0]   ctle_code_o;
  logic         trim_short_o;

  int unsigned  seed = Seed;
  int           unknown = 0;
  logic [31:0]  id = '0;

  islenta_logic dut (.*);

  always #4 clk_i = ~clk_i;

  // RANDOM INPUTS
  // Inputs are never X, so any unknown output comes from state that reset left uncleared.
  function automatic logic [383:0] random_word();
    logic [383:0] word;
    for (int i = 0; i < 12; i++) begin
      word[32*i +: 32] = $random(seed);
    end
    return word;
  endfunction

  always @(negedge clk_i) begin
    word_i <= random_word();
  end

  task automatic report(input string name, input logic known);
    if (!known) begin
      unknown++;
      $display("unknown: %s", name);
    end
  endtask

  task automatic check_outputs(input string when);
    report({"prdata_o ", when}, !$isunknown(prdata_o));
    report({"pready_o ", when}, !$isunknown(pready_o));
    report({"pslverr_o ", when}, !$isunknown(pslverr_o));
    report({"dac0_u_o ", when}, !$isunknown(dac0_u_o));
    report({"dac0_b_o ", when}, !$isunknown(dac0_b_o));
    report({"dac1_u_o ", when}, !$isunknown(dac1_u_o));
    report({"dac1_b_o ", when}, !$isunknown(dac1_b_o));
    report({"dac2_u_o ", when}, !$isunknown(dac2_u_o));
    report({"dac2_b_o ", when}, !$isunknown(dac2_b_o));
    report({"ctle_code_o ", when}, !$isunknown(ctle_code_o));
    report({"trim_short_o ", when}, !$isunknown(trim_short_o));
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(negedge clk_i);
    psel_i    = 1'b1;
    penable_i = 1'b0;
    pwrite_i  = 1'b0;
    paddr_i   = address;
    pwdata_i  = $random(seed);
    @(negedge clk_i);
    penable_i = 1'b1;
    @(posedge clk_i);
    #1;
    if (pready_o !== 1'b1) begin
      $fatal(1, "reset_tb: pready_o is %b at the read of 0x%02h", pready_o, address);
    end
    data = prdata_o;
    report($sformatf("prdata_o after reading 0x%02h", address), !$isunknown(prdata_o));
    report($sformatf("pslverr_o after reading 0x%02h", address), !$isunknown(pslverr_o));
    @(negedge clk_i);
    psel_i    = 1'b0;
    penable_i = 1'b0;
  endtask

  initial begin
    logic [31:0] data;

    // RESET
    rst_ni = 1'b0;
    repeat (ResetCycles) begin
      @(negedge clk_i);
      psel_i    = $random(seed);
      penable_i = $random(seed);
      pwrite_i  = $random(seed);
      paddr_i   = $random(seed);
      pwdata_i  = $random(seed);
    end
    psel_i    = 1'b0;
    penable_i = 1'b0;
    pwrite_i  = 1'b0;
    rst_ni    = 1'b1;
    repeat (2) @(negedge clk_i);
    check_outputs("after reset");

    // EVERY ADDRESS
    for (int address = 0; address < 256; address += 4) begin
      apb_read(8'(address), data);
      if (8'(address) == IdOffset) begin
        id = data;
      end
    end
    check_outputs("after the reads");

    // A read that returns no identity means the reads above never reached the registers.
    if (id !== IdValueReset) begin
      $fatal(1, "reset_tb: ID reads 0x%08h, expected 0x%08h", id, IdValueReset);
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
