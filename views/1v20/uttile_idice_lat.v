// uttile_idice_lat: written by uttile.verilog from uttile_typ_1p20V_25C.lib. Do not edit.
// Delays are the Liberty's at 0.0966 ns input slew and 0.0234 pF load. Setup and hold are at 0.0186 ns on the data pin and 0.0186 ns on the clock,
// and the pulse width at 0.0186 ns.
`timescale 1ns / 1ps

module uttile_idice_lat (D, CLK, Q);
  input D;
  input CLK;
  output Q;
  reg state;

  always @(D or CLK)
    if (CLK)
      state = D;

  buf (Q, state);

  specify
    (D => Q) = (0.3872, 0.3724);
    (posedge CLK => (Q +: D)) = (0.3676, 0.3917);
    $setuphold(negedge CLK, posedge D, 0.1175, -0.1113);
    $setuphold(negedge CLK, negedge D, 0.1113, -0.1050);
    $width(posedge CLK, 0.1300);
  endspecify
endmodule
