// Bench top: the logic with its slice controls and sequencer state gathered into one probe.
`timescale 1ns / 1ps

module islenta_tb (
  input  logic         clk_i,
  input  logic         rst_ni,
  input  logic         psel_i,
  input  logic         penable_i,
  input  logic         pwrite_i,
  input  logic [7:0]   paddr_i,
  input  logic [31:0]  pwdata_i,
  output logic [31:0]  prdata_o,
  output logic         pready_o,
  output logic         pslverr_o,
  input  logic [383:0] word_i,
  output logic [63:0]  probe_o     // dac0..2 lines, ctle_code, trim_short, state
);

  logic [14:0] dac0_u, dac1_u, dac2_u;
  logic [3:0]  dac0_b, dac1_b, dac2_b;
  logic [1:0]  ctle_code;
  logic        trim_short;

  islenta_logic u_logic (
    .clk_i,
    .rst_ni,
    .psel_i,
    .penable_i,
    .pwrite_i,
    .paddr_i,
    .pwdata_i,
    .prdata_o,
    .pready_o,
    .pslverr_o,
    .word_i,
    .dac0_u_o     (dac0_u),
    .dac0_b_o     (dac0_b),
    .dac1_u_o     (dac1_u),
    .dac1_b_o     (dac1_b),
    .dac2_u_o     (dac2_u),
    .dac2_b_o     (dac2_b),
    .ctle_code_o  (ctle_code),
    .trim_short_o (trim_short)
  );

  // Reading one vector a word clock keeps the bench's per-clock cost down. The state is
  // taken from inside the sequencer, so a renamed register breaks the build, not the bench.
  assign probe_o = {u_logic.u_bringup_seq.state_q, trim_short, ctle_code,
                    dac2_b, dac2_u, dac1_b, dac1_u, dac0_b, dac0_u};

endmodule
