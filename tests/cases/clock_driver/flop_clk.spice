* A cut-down extracted netlist for tests/test_clock_driver.py: CLK's wiring is 1 fF to D, 2 fF to VSS and
* 0.5 fF to m_clkb1, 3.5 fF in all. The capacitor of D to Q and CLK's own piece must not count.
.subckt uttile_idice_dff D CLK Q VDD VSS
Cw0 CLK D 1e-15
Cw1 VSS CLK 2e-15
Cw2 CLK m_clkb1 0.5e-15
Cw3 D Q 4e-15
Cw4 CLK CLK 8e-15
X0 Q D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
