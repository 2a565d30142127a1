//==============================================================================
// logic_benches.sv  Small testbenches for the logic bench runner
//==============================================================================

module logic_known;
  initial begin
    $display("logic_known: 12 periods checked");
    $display("count = 3");
    $finish;
  end
endmodule

module logic_silent;
  initial $finish;
endmodule

module logic_twice;
  initial begin
    $display("count = 0");
    $display("count = 0");
    $finish;
  end
endmodule

module logic_garbled;
  initial begin
    $display("count = 3x");
    $finish;
  end
endmodule

module logic_negative;
  initial begin
    $display("count = -1");
    $finish;
  end
endmodule

module logic_fatal;
  initial begin
    $display("count = 0");
    $fatal(1, "logic_fatal: stopped");
  end
endmodule

module logic_error;
  initial begin
    $error("logic_error: check failed");
    $display("count = 0");
    $finish;
  end
endmodule
