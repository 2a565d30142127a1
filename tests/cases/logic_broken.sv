//==============================================================================
// logic_broken.sv  Testbench that does not compile
//==============================================================================

module logic_broken;
  initial begin
    $display("count = 0")
    $finish;
  end
endmodule
