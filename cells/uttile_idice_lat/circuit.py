from uttile.circuits import Circuit, Latch

NMOS = 0.50
PMOS = 0.75


def circuit():
    c = Circuit("uttile_idice_lat", ports=["D", "CLK", "Q", "VDD", "VSS"])
    c.function = Latch(data="D", enable="CLK", output="Q")

    # ring w4, q1, w3, q3
    c.pmos("TP8", d="w4", g="q3", s="VDD", w=PMOS)
    c.nmos("TN9", d="w4", g="q1", s="VSS", w=NMOS)
    c.pmos("TP7", d="u1", g="w4", s="VDD", w=PMOS)
    c.pmos("TP6", d="q1", g="CLK", s="u1", w=PMOS)
    c.nmos("TN5", d="q1", g="clkb1", s="d1", w=NMOS)
    c.nmos("TN7", d="d1", g="w3", s="VSS", w=NMOS)
    c.pmos("TP9", d="w3", g="q1", s="VDD", w=PMOS)
    c.nmos("TN8", d="w3", g="q3", s="VSS", w=NMOS)
    c.pmos("TP10", d="u3", g="w3", s="VDD", w=PMOS)
    c.pmos("TP11", d="q3", g="CLK", s="u3", w=PMOS)
    c.nmos("TN11", d="q3", g="clkb3", s="d3", w=NMOS)
    c.nmos("TN10", d="d3", g="w4", s="VSS", w=NMOS)

    # clocked inverters writing q1 and q3, DA and DB both from D
    c.pmos("TP1", d="p1", g="D", s="VDD", w=PMOS)
    c.pmos("TP2", d="q1", g="clkb1", s="p1", w=PMOS)
    c.nmos("TN2", d="q1", g="CLK", s="n1", w=NMOS)
    c.nmos("TN1", d="n1", g="D", s="VSS", w=NMOS)
    c.pmos("TP3", d="p3", g="D", s="VDD", w=PMOS)
    c.pmos("TP4", d="q3", g="clkb3", s="p3", w=PMOS)
    c.nmos("TN4", d="q3", g="CLK", s="n3", w=NMOS)
    c.nmos("TN3", d="n3", g="D", s="VSS", w=NMOS)

    # guard gate
    c.pmos("TP12", d="gp", g="q1", s="VDD", w=PMOS)
    c.pmos("TP13", d="Q", g="q3", s="gp", w=PMOS)
    c.nmos("TN13", d="Q", g="q3", s="gn", w=NMOS)
    c.nmos("TN12", d="gn", g="q1", s="VSS", w=NMOS)

    # One clock inverter a half, so that one struck node opens only one writer.
    c.pmos("TP14", d="clkb1", g="CLK", s="VDD", w=PMOS)
    c.nmos("TN14", d="clkb1", g="CLK", s="VSS", w=NMOS)
    c.pmos("TP15", d="clkb3", g="CLK", s="VDD", w=PMOS)
    c.nmos("TN15", d="clkb3", g="CLK", s="VSS", w=NMOS)
    return c
