// Threshold code to the DAC's unary and binary lines, held in flops.
`timescale 1ns / 1ps

module thr_decode #(
  parameter logic [7:0] ResetCode = 8'd128
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [7:0]  code_i,
  output logic [14:0] u_o,
  output logic [3:0]  b_o
);

  function automatic logic [14:0] unary(input logic [3:0] upper);
    logic [14:0] lines;
    for (int k = 0; k < 15; k++) begin
      lines[k] = upper > 4'(k);
    end
    return lines;
  endfunction

  // The lines are static analog controls and come straight from flops to keep decoder
  // glitches off the DAC switches.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      u_o <= unary(ResetCode[7:4]);
      b_o <= ResetCode[3:0];
    end else begin
      u_o <= unary(code_i[7:4]);
      b_o <= code_i[3:0];
    end
  end

endmodule
