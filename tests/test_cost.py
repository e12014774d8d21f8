import pytest

from uttile import arcs, cost
from uttile.circuits import Constant, Latch
from uttile.cost import CostError, Planned, Row

LATCH = Latch("D", "CLK", "Q")
MEASURES = {"transparent": 1, "clock": 1, "constraint": 3, "pulse_high": 4, "passive": 1, "leakage": 1}


def rows(corners=cost.HIGH_SUPPLY, cell="measured", devices=10):
    """Every measure of the latch plan at 0.01 CPU s a transient and device, with MEASURES transients a point."""
    found = []
    for corner in corners:
        for measure, trials in MEASURES.items():
            found.append(Row(cell, corner, measure, measure, devices, 2, 2 * trials, 2 * trials * devices * 0.01))
    return found


def write(tmp_path, text):
    path = tmp_path / "cost.tsv"
    path.write_text(text)
    return path


def test_projection_of_a_latch_matches_a_hand_calculation():
    plan = arcs.plan(LATCH)
    assert [(step.name, len(step.points)) for step in plan.steps] == [
        ("data", 25), ("enable", 25), ("constraint_rise", 6), ("constraint_fall", 6), ("pulse_high_rise", 2),
        ("pulse_high_fall", 2), ("passive", 4), ("leakage", 1)]

    # 25 + 25 + 12 * 3 + 4 * 4 + 4 + 1 = 107 transients a corner, at 20 devices and 0.01 s: 21.4 s a corner.
    # Three corners at 1.2 V and five at 0.8 V at twice the cost: 3 * 21.4 + 5 * 21.4 * 2 = 278.2 s.
    projected = cost.project(rows(), (Planned("planned", LATCH, devices=20),), low_supply_factor=2.0)
    assert projected == {"planned": pytest.approx(278.2)}


def test_measured_cell_keeps_its_measured_cost_at_1v2():
    measured = rows()
    projected = cost.project(measured, (Planned("measured", LATCH),), low_supply_factor=1.0)
    per_corner = 107 * 10 * 0.01
    assert projected["measured"] == pytest.approx(sum(row.cpu for row in measured) + 5 * per_corner)


def test_scaled_cell_takes_twice_the_devices_of_the_drawn_cell():
    projected = cost.project(rows(cell=cost.SCALED_FROM), (Planned("slice_like", LATCH, scale=2.0),), 1.0)
    assert projected["slice_like"] == pytest.approx(8 * 107 * 20 * 0.01)


def test_a_cell_without_devices_keeps_its_cost_and_leaves_the_rates_alone():
    # The end cap's leakage job, at 0.2 CPU s and no device, would make the leakage rate infinite.
    endcap = [Row("endcap", corner, "leakage", "leakage", 0, 1, 1, 0.2) for corner in cost.HIGH_SUPPLY]
    planned = (Planned("planned", LATCH, devices=20), Planned("endcap", Constant(), devices=1))
    alone = cost.project(rows(), planned[:1], low_supply_factor=2.0)
    projected = cost.project(rows() + endcap, planned, low_supply_factor=2.0)
    assert projected["planned"] == pytest.approx(alone["planned"])
    # 0.6 s measured at 1.2 V, and at 0.8 V one leakage transient of one device at 0.01 s, five corners at twice that
    assert projected["endcap"] == pytest.approx(0.6 + 5 * 0.01 * 2)


def test_cell_measured_at_fewer_corners_fails():
    measured = rows() + rows(corners=cost.HIGH_SUPPLY[:1], cell="partial")
    with pytest.raises(CostError, match="partial was measured at fewer corners"):
        cost.project(measured, (Planned("partial", LATCH),))


def test_measure_without_a_cost_fails():
    measured = [row for row in rows() if row.measure != "pulse_high"]
    with pytest.raises(CostError, match="no cost was measured for pulse_high"):
        cost.project(measured, (Planned("planned", LATCH, devices=20),))


def test_table_reads_and_refuses_garbled_or_missing_input(tmp_path):
    header = "\t".join(cost.COLUMNS)
    good = write(tmp_path, f"{header}\ncell\ttyp_1p20V_25C\tdata\ttransparent\t28\t25\t25\t6.700\n")
    assert cost.read(good) == [Row("cell", "typ_1p20V_25C", "data", "transparent", 28, 25, 25, 6.7)]
    empty = write(tmp_path, f"{header}\nendcap\ttyp_1p20V_25C\tleakage\tleakage\t0\t1\t1\t0.2\n")
    assert cost.read(empty)[0].devices == 0
    with pytest.raises(CostError, match=r"cost.tsv:2: cannot read"):
        cost.read(write(tmp_path, f"{header}\ncell\ttyp\tdata\ttransparent\t28\t25\n"))
    with pytest.raises(CostError, match="a count or time out of range"):
        cost.read(write(tmp_path, f"{header}\ncell\ttyp\tdata\ttransparent\t-1\t25\t25\t6.7\n"))
    with pytest.raises(CostError, match="not the header"):
        cost.read(write(tmp_path, "cell corner\n"))
    with pytest.raises(CostError, match="holds no job"):
        cost.read(write(tmp_path, header + "\n"))
    with pytest.raises(CostError, match="missing.tsv"):
        cost.read(tmp_path / "missing.tsv")


def test_command_prints_the_total_and_fails_on_a_bad_table(tmp_path, capsys, monkeypatch):
    path = write(tmp_path, "\t".join(cost.COLUMNS) + "\n" + "".join(
        "\t".join(str(value) for value in (row.cell, row.corner, row.job, row.measure, row.devices, row.points,
                                           row.transients, row.cpu)) + "\n" for row in rows(cell=cost.SCALED_FROM)))
    monkeypatch.setattr(cost, "PLANNED", (Planned(cost.SCALED_FROM, LATCH),))
    assert cost.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "projected characterisation of the planned library" in printed
    assert "the same without the 0.8 V fast corners" in printed
    assert cost.main([str(tmp_path / "missing.tsv")]) == 1
