// uttile_idice_dff: written by uttile.verilog from uttile_typ_1p20V_25C.lib. Do not edit.
// Delays are the Liberty's at 0.0966 ns input slew and 0.0234 pF load. Setup and hold are at 0.0186 ns on the data pin and 0.0186 ns on the clock,
// and the pulse widths at 0.0186 ns.
`timescale 1ns / 1ps

module uttile_idice_dff (D, CLK, Q);
  input D;
  input CLK;
  output Q;
  reg state;

  always @(posedge CLK)
    state <= D;

  buf (Q, state);

  specify
    (posedge CLK => (Q +: D)) = (0.4166, 0.4537);
    $setuphold(posedge CLK, posedge D, 0.1113, -0.0927);
    $setuphold(posedge CLK, negedge D, 0.1675, -0.1365);
    $width(posedge CLK, 0.1925);
    $width(negedge CLK, 0.1425);
  endspecify
endmodule
