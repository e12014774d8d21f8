from uttile.circuits import Circuit, Latch

NMOS = 0.50
PMOS = 0.75


def circuit():
    c = Circuit("uttile_tg_lat", ports=["D", "CLK", "Q", "VDD", "VSS"])
    c.function = Latch(data="D", enable="CLK", output="Q", output_in_loop=True)

    # input inverter
    c.pmos("TP1", d="db", g="D", s="VDD", w=PMOS)
    c.nmos("TN1", d="db", g="D", s="VSS", w=NMOS)

    # input transmission gate
    c.nmos("TN2", d="in1", g="CLK", s="db", w=NMOS)
    c.pmos("TP2", d="in1", g="clkb", s="db", w=PMOS)

    # output inverter
    c.pmos("TP3", d="Q", g="in1", s="VDD", w=PMOS)
    c.nmos("TN3", d="Q", g="in1", s="VSS", w=NMOS)

    # feedback inverter
    c.pmos("TP4", d="fb", g="Q", s="VDD", w=PMOS)
    c.nmos("TN4", d="fb", g="Q", s="VSS", w=NMOS)

    # feedback transmission gate
    c.nmos("TN5", d="in1", g="clkb", s="fb", w=NMOS)
    c.pmos("TP5", d="in1", g="CLK", s="fb", w=PMOS)

    # clock inverter
    c.pmos("TP6", d="clkb", g="CLK", s="VDD", w=PMOS)
    c.nmos("TN6", d="clkb", g="CLK", s="VSS", w=NMOS)
    return c
