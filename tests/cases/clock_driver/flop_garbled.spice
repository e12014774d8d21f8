* An extracted netlist with a capacitor line of five words, which the reader must refuse.
.subckt uttile_idice_dff D CLK Q VDD VSS
Cw0 CLK D 1e-15 m=2
.ends
