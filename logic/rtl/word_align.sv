// Deserialiser word to thermometer bits in symbol order, shifted across the word boundary.
`timescale 1ns / 1ps

module word_align (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic [383:0]      word_i,
  input  logic [1:0]        shift_i,
  output logic [2:0][127:0] therm_o   // slicer, symbol (0 earliest)
);

  for (genvar s = 0; s < 3; s++) begin : gen_slicer
    logic [127:0] symbols;
    logic [2:0]   tail_q;             // last three symbols of the previous word

    // UNPACK
    // Line out[4s+j] at ck4 cycle n holds symbol 4n+j of slicer s.
    for (genvar n = 0; n < 32; n++) begin : gen_cycle
      for (genvar j = 0; j < 4; j++) begin : gen_line
        assign symbols[4*n+j] = word_i[32*(4*s+j)+n];
      end
    end

    // SHIFT
    always_ff @(posedge clk_i or negedge rst_ni) begin
      if (!rst_ni) begin
        tail_q     <= '0;
        therm_o[s] <= '0;
      end else begin
        tail_q     <= symbols[127:125];
        therm_o[s] <= 128'({symbols, tail_q} >> (2'd3 - shift_i));
      end
    end
  end

endmodule
