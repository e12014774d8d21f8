from uttile.circuits import clock_driver


def circuit():
    return clock_driver("uttile_clkdrv_4", input_fingers=2, middle_fingers=10, output_fingers=20, nmos=0.72, pmos=1.08)
