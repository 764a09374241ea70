// Serial trim register of the SLAB channel. The host sends 8-bit frames on SCK rising
// edges while CS_N is low: a write flag, a spare bit, then the six code bits MSB first, and
// the code is loaded on the eighth edge when the flag is 1. SDO shifts the held code out MSB
// first in the code's bit slots, changing on the falling edge. CS_N high clears the bit
// counter at once, so an aborted frame changes nothing and the next frame starts at bit 1.

module slab_trim_reg (
  input  logic       SCK,
  input  logic       SDI,
  input  logic       CS_N,
  input  logic       RST_N,
  output logic       SDO,
  output logic [5:0] TRIM
);

  localparam logic [5:0] TRIM_RESET = 6'b100000;

  logic [3:0] count;
  logic [6:0] shift;
  logic       clear;

  // Reset and CS_N share one asynchronous clear, since synthesis takes a single
  // asynchronous load for each register
  assign clear = !RST_N || CS_N;

  // bit counter, saturating at 8
  always_ff @(posedge SCK or posedge clear) begin
    if (clear)
      count <= 4'd0;
    else if (count != 4'd8)
      count <= count + 4'd1;
  end

  // flag, spare and the first five code bits
  always_ff @(posedge SCK or negedge RST_N) begin
    if (!RST_N)
      shift <= 7'd0;
    else if (!CS_N && count != 4'd8)
      shift <= {shift[5:0], SDI};
  end

  // load on the eighth edge; shift[6] holds the flag by then
  always_ff @(posedge SCK or negedge RST_N) begin
    if (!RST_N)
      TRIM <= TRIM_RESET;
    else if (!CS_N && count == 4'd7 && shift[6])
      TRIM <= {shift[4:0], SDI};
  end

  // readback: after rising edge n (n = 2 to 7) SDO carries TRIM[7 - n]
  always_ff @(negedge SCK or posedge clear) begin
    if (clear)
      SDO <= 1'b0;
    else if (count >= 4'd2 && count <= 4'd7)
      SDO <= TRIM[3'd7 - count[2:0]];
    else
      SDO <= 1'b0;
  end

endmodule
