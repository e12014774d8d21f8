* An extracted netlist in which no capacitor touches CLK, which the reader must refuse.
.subckt uttile_idice_dff D CLK Q VDD VSS
Cw0 D Q 1e-15
.ends
