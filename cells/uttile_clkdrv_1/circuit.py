from uttile.circuits import clock_driver


def circuit():
    return clock_driver("uttile_clkdrv_1", input_fingers=2, middle_fingers=2, output_fingers=4, nmos=0.72, pmos=1.08)
