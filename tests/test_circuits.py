from pathlib import Path

import pytest

from uttile.circuits import Circuit, CircuitError, Flop, Latch, load, write_spice


def test_latch_description(tmp_path):
    circuit = load(Path(__file__).parent.parent / "cells" / "uttile_idice_lat")
    assert circuit.ports == ["D", "CLK", "Q", "VDD", "VSS"]
    assert {"w4", "q1", "w3", "q3", "u1", "d1", "u3", "d3", "clkb1", "clkb3"} <= circuit.nets()
    tp9, tn9 = circuit.device("TP9"), circuit.device("TN9")
    assert (tp9.drain, tp9.gate, tn9.drain, tn9.gate) == ("w3", "q1", "w4", "q1")
    assert (circuit.device("TP6").gate, circuit.device("TN5").gate) == ("CLK", "clkb1")
    assert len(circuit.devices) == 28


def test_flop_description():
    circuit = load(Path(__file__).parent.parent / "cells" / "uttile_idice_dff")
    assert circuit.ports == ["D", "CLK", "Q", "VDD", "VSS"]
    assert len(circuit.devices) == 52

    # The slave's two writers take two different master nodes (design review R2).
    assert {circuit.device(name).gate for name in ("sTP1", "sTN1")} == {"m_w4"}
    assert {circuit.device(name).gate for name in ("sTP3", "sTN3")} == {"m_w3"}
    assert {circuit.device(name).gate for name in ("mTP1", "mTN1", "mTP3", "mTN3")} == {"D"}

    # master open while CLK is low, slave while CLK is high
    assert [circuit.device(name).gate for name in ("mTP2", "mTN2", "mTP6", "mTN5")] == ["CLK", "m_clkb1", "m_clkb1",
                                                                                        "CLK"]
    assert [circuit.device(name).gate for name in ("sTP2", "sTN2", "sTP6", "sTN5")] == ["s_clkb1", "CLK", "CLK",
                                                                                        "s_clkb1"]

    # one clock inverter a half of each latch, all from the one CLK pin (design review R3 and C1)
    inverters = {circuit.device(name).drain for name in ("mTP14", "mTP15", "sTP14", "sTP15")}
    assert inverters == {"m_clkb1", "m_clkb3", "s_clkb1", "s_clkb3"}
    assert {circuit.device(name).gate for name in ("sTP12", "sTN12", "sTP13", "sTN13")} == {"s_q1", "s_q3"}


@pytest.mark.parametrize("name, fingers", [("uttile_clkdrv_1", (2, 2, 4)), ("uttile_clkdrv_2", (2, 4, 8)),
                                           ("uttile_clkdrv_4", (2, 10, 20))])
def test_clock_driver_description(name, fingers):
    circuit = load(Path(__file__).parent.parent / "cells" / name)
    assert circuit.ports == ["CK", "CLK", "CLKB", "VDD", "VSS"]
    assert circuit.function.sense("CLK") == "positive_unate"
    assert circuit.function.sense("CLKB") == "negative_unate"

    # CLK two inversions from CK, CLKB three, each stage an inverter of both kinds
    stages = {}
    for device in circuit.devices:
        assert device.source == ("VDD" if device.kind == "pmos" else "VSS")
        stages.setdefault((device.gate, device.drain), []).append(device.kind)
    assert sorted(stages) == [("CK", "ckb"), ("ck2", "CLKB"), ("ckb", "CLK"), ("ckb", "ck2")]
    counts = [stages[key].count("pmos") for key in (("CK", "ckb"), ("ckb", "ck2"), ("ckb", "CLK"))]
    assert counts == list(fingers)
    assert stages[("ck2", "CLKB")].count("pmos") == stages[("ck2", "CLKB")].count("nmos") == fingers[2]


def test_spice_lines():
    circuit = Circuit("uttile_case", ["A", "Y", "VDD", "VSS"])
    circuit.nmos("TN0", d="Y", g="A", s="VSS", w=0.5)
    circuit.pmos("TP0", d="Y", g="A", s="VDD", w=0.75)
    text = write_spice(circuit)
    assert ".subckt uttile_case A Y VDD VSS" in text
    assert "XTN0 Y A VSS VSS sg13_lv_nmos w=500n l=130n ng=1 m=1" in text
    assert "XTP0 Y A VDD VDD sg13_lv_pmos w=750n l=130n ng=1 m=1" in text


def test_device_twice():
    circuit = Circuit("uttile_case", ["A"])
    circuit.nmos("TN0", d="A", g="A", s="VSS", w=0.5)
    with pytest.raises(CircuitError, match="TN0 is described twice"):
        circuit.nmos("TN0", d="A", g="A", s="VSS", w=0.5)


def test_missing_or_wrong_description(tmp_path):
    with pytest.raises(CircuitError, match="circuit.py is missing"):
        load(tmp_path)
    cell = tmp_path / "uttile_other"
    cell.mkdir()
    (cell / "circuit.py").write_text("from uttile.circuits import Circuit\n\n"
                                     "def circuit():\n    return Circuit('uttile_case', ['A'])\n")
    with pytest.raises(CircuitError, match="describes uttile_case, not uttile_other"):
        load(cell)
    (cell / "circuit.py").write_text("x = 1\n")
    with pytest.raises(CircuitError, match="has no function circuit"):
        load(cell)


def test_output_in_loop_marks_exactly_the_latches_whose_output_drives_a_gate():
    cells = Path(__file__).parent.parent / "cells"
    seen = {}
    for folder in sorted(cells.iterdir()):
        circuit = load(folder)
        function = circuit.function
        if not isinstance(function, (Latch, Flop)):
            continue
        drives_a_gate = any(device.gate == function.output for device in circuit.devices)
        seen[folder.name] = drives_a_gate
        assert getattr(function, "output_in_loop", False) == drives_a_gate, folder.name
    assert seen == {"uttile_idice_dff": False, "uttile_idice_lat": False, "uttile_tg_lat": True}
