//==============================================================================
// decoder_reset.sv  Known outputs after reset from unknown inputs
//==============================================================================

`timescale 1ps / 1ps

module decoder_reset;

  localparam time PERIOD = 2000;
  localparam time SAMPLE = 50;

  logic       clk = 1'b0;
  logic       rst_n = 'x;
  logic [5:0] d = 'x;
  logic [7:1] t;
  logic [2:0] b;
  real        ioutp;
  real        ioutn;

  khavo_decoder decoder (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (d),
    .t     (t),
    .b     (b)
  );

  khavo_dac_model model (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (d),
    .ioutp (ioutp),
    .ioutn (ioutn)
  );

  always #(PERIOD / 2) clk = ~clk;

  //----------------------------------------------------------------------------
  // Checks
  //----------------------------------------------------------------------------

  int unknown = 0;

  task automatic check_bit(input string name, input logic value);
    if ($isunknown(value)) begin
      unknown++;
      $display("decoder_reset: %s is %b", name, value);
    end
  endtask

  task automatic check_real(input string name, input real value);
    if (value != value) begin
      unknown++;
      $display("decoder_reset: %s is not a number", name);
    end
  endtask

  //----------------------------------------------------------------------------
  // Sequence
  //----------------------------------------------------------------------------

  // D stays unknown throughout, so reset alone must set every output. It is
  // held across a second edge, which carries the reset code to the model's
  // output, and the outputs are read just before the third.
  initial begin
    repeat (2) @(posedge clk);

    @(negedge clk) rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(PERIOD - SAMPLE);

    for (int k = 1; k <= 7; k++) check_bit($sformatf("t[%0d]", k), t[k]);
    for (int k = 0; k <= 2; k++) check_bit($sformatf("b[%0d]", k), b[k]);
    check_real("ioutp", ioutp);
    check_real("ioutn", ioutn);

    $display("unknown_outputs = %0d", unknown);
    if (unknown > 0) $fatal(1, "decoder_reset: outputs unknown after reset");
    $finish;
  end

endmodule
