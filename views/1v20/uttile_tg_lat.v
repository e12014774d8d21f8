// uttile_tg_lat: written by uttile.verilog from uttile_typ_1p20V_25C.lib. Do not edit.
// Delays are the Liberty's at 0.0966 ns input slew and 0.0234 pF load. Setup and hold are at 0.0186 ns on the data pin and 0.0186 ns on the clock with 0.0234 pF on the output,
// and the pulse width at 0.0186 ns at the same load.
`timescale 1ns / 1ps

module uttile_tg_lat (D, CLK, Q);
  input D;
  input CLK;
  output Q;
  reg state;

  always @(D or CLK)
    if (CLK)
      state = D;

  buf (Q, state);

  specify
    (D => Q) = (0.2321, 0.2383);
    (posedge CLK => (Q +: D)) = (0.2156, 0.2461);
    $setuphold(negedge CLK, posedge D, 0.1686, -0.1267);
    $setuphold(negedge CLK, negedge D, 0.1686, -0.1267);
    $width(posedge CLK, 0.1824);
  endspecify
endmodule
