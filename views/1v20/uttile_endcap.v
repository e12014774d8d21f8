// uttile_endcap: written by uttile.verilog from uttile_typ_1p20V_25C.lib. Do not edit.
// The cell has no timing arcs.
`timescale 1ns / 1ps

module uttile_endcap;
endmodule
