//==============================================================================
// decoder_tb.sv  Self-checking decoder testbench through the model
//==============================================================================

`timescale 1ps / 1ps

module decoder_tb;

  //----------------------------------------------------------------------------
  // Timing and levels
  //----------------------------------------------------------------------------

  localparam time PERIOD = 2000;
  localparam time SETUP  = 300;
  localparam time HOLD   = 500;
  localparam time SAMPLE = 50;

  // Ideal LSB of the differential output, 2 x 25 ohm x 100 uA. The model runs
  // with its ideal defaults, so every settled code lies on this line.
  localparam real LSB       = 2.0 * 25.0 * 100e-6;
  localparam real MIDSCALE  = 31.5;
  localparam real TOLERANCE = 0.1 * LSB;

  localparam int RESET_CODE     = 32;
  localparam int SEED           = 20517;
  localparam int RANDOM_SPAN    = 1000;
  localparam int SHOWN_FAILURES = 20;

  //----------------------------------------------------------------------------
  // Model
  //----------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [5:0] d = 'x;
  real        ioutp;
  real        ioutn;

  khavo_dac_model model (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (d),
    .ioutp (ioutp),
    .ioutn (ioutn)
  );

  always #(PERIOD / 2) clk = ~clk;

  //----------------------------------------------------------------------------
  // Checker
  //----------------------------------------------------------------------------

  int failures = 0;
  int checked  = 0;
  int captured = 0;
  int previous;
  int older;

  function automatic real level(input int code);
    return (code - MIDSCALE) * LSB;
  endfunction

  // Just before edge n + 2 the output must show the code captured at edge n,
  // and not yet the one captured at edge n + 1.
  task automatic check_output;
    real differential;
    real error;
    differential = ioutp - ioutn;
    error = differential - level(older);
    checked++;
    if (!(error <= TOLERANCE && error >= -TOLERANCE)) begin
      failures++;
      if (failures <= SHOWN_FAILURES)
        $display("decoder_tb: at %t code %0d should read %.3f mV, read %.3f mV (following code %0d)",
                 $time, older, 1e3 * level(older), 1e3 * differential, previous);
    end
  endtask

  //----------------------------------------------------------------------------
  // Stimulus
  //----------------------------------------------------------------------------

  // D is unknown outside its window, so a capture at any other time shows as
  // a failure. Reset is launched from the falling edge.
  task automatic cycle(input int code, input bit reset = 1'b0);
    @(negedge clk);
    rst_n = !reset;
    #(PERIOD / 2 - SETUP) d = code;
    #(SETUP - SAMPLE);
    if (captured >= 2) check_output;

    @(posedge clk);
    older = previous;
    previous = reset ? RESET_CODE : code;
    captured++;
    #(HOLD) d = 'x;
  endtask

  int seed = SEED;
  int code;

  initial begin
    $timeformat(-12, 0, " ps", 0);

    // Reset with data that must be ignored
    repeat (3) cycle(63, 1'b1);

    // Ramp up and down
    for (code = 0; code < 64; code++) cycle(code);
    for (code = 63; code >= 0; code--) cycle(code);

    // Every step between every pair of codes, up and down
    for (int low = 0; low < 63; low++) begin
      for (int high = low + 1; high < 64; high++) begin
        cycle(low);
        cycle(high);
      end
      cycle(low);
    end

    // Fixed-seed random codes, with reset asserted for one and for three edges
    for (int index = 0; index < RANDOM_SPAN; index++) begin
      code = $unsigned($random(seed)) % 64;
      cycle(code, index == 300 || (index >= 600 && index < 603));
    end

    // Flush the last two codes
    repeat (2) cycle(RESET_CODE, 1'b1);

    $display("decoder_tb: %0d periods checked", checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
