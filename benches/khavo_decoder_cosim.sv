//==============================================================================
// khavo_decoder_cosim.sv  Decoder wrapper for ngspice d_cosim
//==============================================================================

// ivlng advances in whole units of the top module, so a coarser unit would
// move every input event onto that grid.
`timescale 1ps / 1ps

// Bit order: in = {clk, rst_n, d[5:0]}, out = {t[7:1], b[2:0]}
module khavo_decoder_cosim (
  input  logic [7:0] in,
  output logic [9:0] out
);

  khavo_decoder decoder (
    .clk   (in[7]),
    .rst_n (in[6]),
    .d     (in[5:0]),
    .t     (out[9:3]),
    .b     (out[2:0])
  );

endmodule
