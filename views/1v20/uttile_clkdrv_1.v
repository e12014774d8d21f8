// uttile_clkdrv_1: written by uttile.verilog from uttile_typ_1p20V_25C.lib. Do not edit.
// Delays are the Liberty's at 0.0966 ns input slew and 0.0234 pF load.
`timescale 1ns / 1ps

module uttile_clkdrv_1 (CK, CLK, CLKB);
  input CK;
  output CLK;
  output CLKB;

  buf (CLK, CK);
  not (CLKB, CK);

  specify
    (CK => CLK) = (0.1073, 0.1139);
    (CK => CLKB) = (0.1546, 0.1450);
  endspecify
endmodule
