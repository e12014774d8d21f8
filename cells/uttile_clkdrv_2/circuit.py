from uttile.circuits import clock_driver


def circuit():
    return clock_driver("uttile_clkdrv_2", input_fingers=2, middle_fingers=4, output_fingers=8, nmos=0.72, pmos=1.08)
