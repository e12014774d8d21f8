// uttile_clkdrv_2: written by uttile.verilog from uttile_typ_1p20V_25C.lib. Do not edit.
// Delays are the Liberty's at 0.0966 ns input slew and 0.0234 pF load.
`timescale 1ns / 1ps

module uttile_clkdrv_2 (CK, CLK, CLKB);
  input CK;
  output CLK;
  output CLKB;

  buf (CLK, CK);
  not (CLKB, CK);

  specify
    (CK => CLK) = (0.1229, 0.1359);
    (CK => CLKB) = (0.1888, 0.1702);
  endspecify
endmodule
