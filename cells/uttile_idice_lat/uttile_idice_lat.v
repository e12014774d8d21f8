// uttile_idice_lat: isolated-DICE latch, transparent while CLK is high
`timescale 1ns / 1ps

module uttile_idice_lat (D, CLK, Q);
  input D;
  input CLK;
  output reg Q;

  always @(D or CLK)
    if (CLK)
      Q = D;
endmodule
