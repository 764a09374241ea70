// does not compile
module logic_syntax_tb;
  initial begin
    $display("failures = 0")
  end
endmodule
