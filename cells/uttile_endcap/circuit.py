from uttile.circuits import Circuit, Constant


def circuit():
    c = Circuit("uttile_endcap", ports=["VDD", "VSS"])
    c.function = Constant()
    return c
