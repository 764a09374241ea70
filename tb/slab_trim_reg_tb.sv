// Self-checking bench of slab_trim_reg, driven as the host drives it at 10 MHz
`timescale 1ns / 1ps

module slab_trim_reg_tb;

  localparam real HALF_PERIOD = 50.0;
  localparam logic [5:0] TRIM_RESET = 6'b100000;

  logic       SCK = 1'b0;
  logic       SDI = 1'b0;
  logic       CS_N;
  logic       RST_N;
  logic       SDO;
  logic [5:0] TRIM;

  slab_trim_reg dut (.SCK, .SDI, .CS_N, .RST_N, .SDO, .TRIM);

  integer failures = 0;
  integer checks = 0;

  // the code that the register should hold
  logic [5:0] held = TRIM_RESET;

  // what the host saw during the last frame
  logic [5:0] readback;
  logic       sdo_moved;
  logic       sdo_stray;
  logic [5:0] trim_before_last;

  task automatic check(input logic ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  task automatic check_code(input logic [5:0] seen, input logic [5:0] expected, input string what);
    check(seen === expected, $sformatf("%s: %b, expected %b", what, seen, expected));
  endtask

  // One frame of `edges` rising edges. The host changes SDI on the falling edge and samples
  // SDO at each rising edge, as the value present when SCK rises. Bits past the eighth are 0.
  task automatic frame(input logic [7:0] bits, input int edges);
    readback = 6'b0;
    sdo_moved = 1'b0;
    sdo_stray = 1'b0;

    CS_N = 1'b0;
    SDI = bits[7];
    #(HALF_PERIOD);

    for (int edge_number = 1; edge_number <= edges; edge_number++) begin
      logic sampled;
      sampled = SDO;
      if (edge_number == 8)
        trim_before_last = TRIM;
      SCK = 1'b1;
      #1;
      if (SDO !== sampled)
        sdo_moved = 1'b1;
      if (edge_number >= 3 && edge_number <= 8)
        readback[8 - edge_number] = sampled;
      else if (sampled !== 1'b0)
        sdo_stray = 1'b1;
      #(HALF_PERIOD - 1);
      SCK = 1'b0;
      SDI = (edge_number < 8) ? bits[7 - edge_number] : 1'b0;
      #(HALF_PERIOD);
    end

    CS_N = 1'b1;
    SDI = 1'b0;
    #(HALF_PERIOD);
  endtask

  // a complete frame, with every check that it allows
  task automatic full_frame(input logic load, input logic [5:0] code);
    logic [5:0] previous;
    previous = held;
    frame({load, 1'b0, code}, 8);
    if (load)
      held = code;

    check_code(readback, previous, $sformatf("readback in frame %b_0_%b", load, code));
    check(!sdo_moved, $sformatf("SDO changed on a rising edge in frame %b_0_%b", load, code));
    check(!sdo_stray, $sformatf("SDO not 0 outside the code slots in frame %b_0_%b", load, code));
    check_code(trim_before_last, previous, $sformatf("TRIM before the eighth edge of frame %b_0_%b", load, code));
    check_code(TRIM, held, $sformatf("TRIM after frame %b_0_%b", load, code));
    check(SDO === 1'b0, "SDO not 0 with CS_N high");
  endtask

  logic [5:0] code;
  logic [5:0] order [64];
  logic [5:0] code_list [8] = '{6'b111111, 6'b000001, 6'b011110, 6'b100001,
                                6'b010000, 6'b101010, 6'b010101, 6'b000000};

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // CS_N and RST_N start unknown, as at power-up, so that the clears see an edge
    #10;
    RST_N = 1'b0;
    CS_N = 1'b1;
    #(HALF_PERIOD);
    check_code(TRIM, TRIM_RESET, "TRIM during reset");
    check(SDO === 1'b0, "SDO during reset");
    RST_N = 1'b1;
    #(HALF_PERIOD);
    check_code(TRIM, TRIM_RESET, "TRIM after reset");

    // readback of the reset code without a load
    full_frame(1'b0, 6'b010101);

    // both end codes, then every code in a shuffled order
    full_frame(1'b1, 6'b000000);
    full_frame(1'b1, 6'b111111);
    full_frame(1'b1, 6'b000000);
    for (int index = 0; index < 64; index++)
      order[index] = index[5:0];
    for (int index = 63; index > 0; index--) begin
      int other;
      other = {$random(index)} % (index + 1);
      code = order[index];
      order[index] = order[other];
      order[other] = code;
    end
    for (int index = 0; index < 64; index++)
      full_frame(1'b1, order[index]);

    // frames with the flag at 0 load nothing
    foreach (code_list[index])
      full_frame(1'b0, code_list[index]);

    // short frames, each followed by a good frame
    for (int edges = 1; edges <= 7; edges++) begin
      code = ~held;
      frame({1'b1, 1'b0, code}, edges);
      check_code(TRIM, held, $sformatf("TRIM after a short write frame of %0d edges", edges));
      full_frame(1'b1, code_list[edges]);
    end

    // a long frame loads on its eighth edge and ignores the rest
    frame({1'b1, 1'b0, 6'b011001}, 11);
    held = 6'b011001;
    check_code(TRIM, held, "TRIM after a frame of 11 edges");
    full_frame(1'b0, 6'b000000);

    // reset in the middle of a write frame: TRIM returns to mid-scale at once, and the
    // frame's remaining edges load nothing
    full_frame(1'b1, 6'b000111);
    CS_N = 1'b0;
    SDI = 1'b1;
    #(HALF_PERIOD);
    for (int edge_number = 1; edge_number <= 8; edge_number++) begin
      SCK = 1'b1;
      #(HALF_PERIOD);
      SCK = 1'b0;
      SDI = 1'b1;
      if (edge_number == 4) begin
        #(HALF_PERIOD / 2);
        RST_N = 1'b0;
        #1;
        check_code(TRIM, TRIM_RESET, "TRIM during a reset in the middle of a frame");
        check(SDO === 1'b0, "SDO during a reset in the middle of a frame");
        #(HALF_PERIOD / 2 - 1);
        RST_N = 1'b1;
      end else begin
        #(HALF_PERIOD);
      end
    end
    CS_N = 1'b1;
    #(HALF_PERIOD);
    held = TRIM_RESET;
    check_code(TRIM, held, "TRIM after the frame that a reset cut");
    full_frame(1'b1, 6'b110010);
    full_frame(1'b0, 6'b000000);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  // a hung bench ends without its result lines
  initial begin
    #2ms;
    $display("bench did not finish");
    $finish;
  end

endmodule
