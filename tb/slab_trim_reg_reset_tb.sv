// Reset of slab_trim_reg from unknown inputs: counts output bits left X or Z
`timescale 1ns / 1ps

module slab_trim_reg_reset_tb;

  logic       SCK;
  logic       SDI;
  logic       CS_N;
  logic       RST_N;
  logic       SDO;
  logic [5:0] TRIM;

  slab_trim_reg dut (.SCK, .SDI, .CS_N, .RST_N, .SDO, .TRIM);

  integer unknown_outputs = 0;
  integer checked_outputs = 0;

  task automatic read_outputs(input string when);
    logic [6:0] outputs;
    outputs = {SDO, TRIM};
    for (int index = 0; index < 7; index++) begin
      checked_outputs++;
      if ($isunknown(outputs[index])) begin
        unknown_outputs++;
        if (index == 6)
          $display("unknown at %t (%s): SDO = %b", $realtime, when, SDO);
        else
          $display("unknown at %t (%s): TRIM[%0d] = %b", $realtime, when, index, TRIM[index]);
      end
    end
  endtask

  task automatic clock_pulses(input int count);
    repeat (count) begin
      #50 SCK = 1'b1;
      #50 SCK = 1'b0;
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // every input unknown, then reset with the others still unknown
    #20 RST_N = 1'b0;
    #1 read_outputs("reset, other inputs unknown");

    // clock edges and data during reset change nothing
    #20 SCK = 1'b0;
    clock_pulses(3);
    SCK = 1'bx;
    #20 read_outputs("reset, SCK toggled and left unknown");
    SCK = 1'b0;

    // CS_N low during reset, then high again
    #20 CS_N = 1'b0;
    clock_pulses(9);
    #1 read_outputs("reset, frame with SDI unknown");
    CS_N = 1'b1;
    #20 read_outputs("reset, CS_N high");

    // release with the host idle; SDI may stay unknown while CS_N is high
    #20 RST_N = 1'b1;
    #1 read_outputs("after reset");
    clock_pulses(9);
    #1 read_outputs("after reset, SCK running with CS_N high");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("checked_outputs = %0d", checked_outputs);
    $finish;
  end

endmodule
