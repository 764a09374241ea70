// slab_trim_reg with its pins gathered into one input and one output vector for d_cosim

// The time unit and precision are both 1 ns because d_cosim reports a time reversal when
// ngspice backs up a rejected step by more than one tick after the register has moved on.
// Steps near the register's edges are backed up by up to about 0.5 ns.
`timescale 1ns / 1ns

module slab_top_cosim (
  input  logic [3:0] host,
  output logic [6:0] pins
);

  // host = {SCK, SDI, CS_N, RST_N}, pins = {SDO, TRIM[5:0]}
  slab_trim_reg trim_reg (
    .SCK  (host[3]),
    .SDI  (host[2]),
    .CS_N (host[1]),
    .RST_N(host[0]),
    .SDO  (pins[6]),
    .TRIM (pins[5:0])
  );

endmodule
