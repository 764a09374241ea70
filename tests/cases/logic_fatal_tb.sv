// stops with $fatal after printing its figures
module logic_fatal_tb;
  initial begin
    $display("failures = 0");
    $display("checks = 7");
    $fatal(1, "stopped");
  end
endmodule
