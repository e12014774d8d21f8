// uttile_clkdrv_4: written by uttile.verilog from uttile_typ_1p20V_25C.lib. Do not edit.
// Delays are the Liberty's at 0.0966 ns input slew and 0.0234 pF load.
`timescale 1ns / 1ps

module uttile_clkdrv_4 (CK, CLK, CLKB);
  input CK;
  output CLK;
  output CLKB;

  buf (CLK, CK);
  not (CLKB, CK);

  specify
    (CK => CLK) = (0.1785, 0.2085);
    (CK => CLKB) = (0.3008, 0.2572);
  endspecify
endmodule
