//==============================================================================
// khavo_model_tb.sv  Code sequence driver for the DAC model
//==============================================================================

`timescale 1ps / 1fs

module khavo_model_tb;

  // Bench clock, rising edges at 1 ns + n * 2 ns
  localparam real PERIOD = 2000.0;
  localparam real FIRST  = 1000.0;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic [5:0] d     = 6'd0;
  real        ioutp, ioutn;

  khavo_dac_model model (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (d),
    .ioutp (ioutp),
    .ioutn (ioutn)
  );

  initial begin
    #(FIRST);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  //----------------------------------------------------------------------------
  // Codes
  //----------------------------------------------------------------------------

  // Each line of +codes holds a code and its launch time in seconds. The
  // reset pulse matches the whole-DAC benches' (low from 2.4 to 30.4 ns).
  initial begin
    string path, line;
    int    file, number, code, count;
    real   launch, stop;

    if (!$value$plusargs("codes=%s", path))
      $fatal(1, "khavo_model_tb: no +codes=PATH given");
    if (!$value$plusargs("stop=%f", stop))
      $fatal(1, "khavo_model_tb: no +stop=SECONDS given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "khavo_model_tb: cannot read %s", path);

    fork
      begin
        #2400.0 rst_n = 1'b0;
        #28000.0 rst_n = 1'b1;
      end
    join_none

    number = 0;
    count  = 0;
    while ($fgets(line, file)) begin
      number++;
      if ($sscanf(line, "%d %f", code, launch) != 2 || code < 0 || code > 63)
        $fatal(1, "khavo_model_tb: %s line %0d: expected code and launch time: %s",
               path, number, line);
      if (1e12 * launch < $realtime)
        $fatal(1, "khavo_model_tb: %s line %0d: launch times must increase", path, number);
      #(1e12 * launch - $realtime);
      d = 6'(code);
      count++;
    end
    $fclose(file);
    if (count == 0)
      $fatal(1, "khavo_model_tb: %s holds no codes", path);

    #(1e12 * stop - $realtime);
    $finish;
  end

endmodule
