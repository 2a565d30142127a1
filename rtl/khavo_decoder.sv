//==============================================================================
// khavo_decoder.sv  Thermometer decoder and segment register
//==============================================================================

module khavo_decoder (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] d,
  output logic [7:1] t,
  output logic [2:0] b
);

  // Thermometer decode
  logic [7:1] thermometer;

  for (genvar k = 1; k <= 7; k++) begin : decode
    assign thermometer[k] = d[5:3] >= 3'(k);
  end

  // Segment register
  always_ff @(posedge clk)
    if (!rst_n) begin
      t <= 7'b0001111;  // code 32
      b <= 3'b000;
    end else begin
      t <= thermometer;
      b <= d[2:0];
    end

endmodule
