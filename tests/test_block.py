import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow" / "block"
CASES = ROOT / "tests" / "cases" / "block"
sys.path.insert(0, str(FLOW))

import verdict  # noqa: E402


def run_block(out, *words):
    return subprocess.run([sys.executable, str(FLOW / "run_block.py"), "--out", str(out), "--threads", "1", *words],
                          cwd=ROOT, capture_output=True, text=True)


def built_lefs(folder, rules, template):
    """LEF of the flop and the clock drivers as now drawn, which the block places beside the two kept abstracts."""
    from uttile.circuits import load
    from uttile.lef import write_lef
    from uttile.sticks import convert
    lefs = []
    for name in ("uttile_idice_dff", "uttile_clkdrv_1", "uttile_clkdrv_2", "uttile_clkdrv_4"):
        cell = ROOT / "cells" / name
        gds, lef = folder / f"{name}.gds", folder / f"{name}.lef"
        convert(cell / f"{name}.stk", gds, rules, template)
        lef.write_text(write_lef(gds, load(cell), rules=rules))
        lefs.append(str(lef))
    return lefs


def test_metal2_bars_leave_no_access_point(tmp_path, rules, template):
    lefs = [str(CASES / "uttile_idice_lat_metal2_bars.lef"), str(CASES / "uttile_tg_lat.lef"),
            *built_lefs(tmp_path, rules, template)]
    done = run_block(tmp_path, "--lef", *lefs)
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stdout.startswith("block failed: [ERROR DRT-0073] No access point for latch")
    assert "[ERROR DRT-0073]" in (tmp_path / "block.log").read_text()
    assert not (tmp_path / "6_final.odb").exists()


def test_missing_lef_fails_with_its_name(tmp_path):
    missing = tmp_path / "uttile_missing.lef"
    done = run_block(tmp_path / "out", "--lef", str(CASES / "uttile_idice_lat_metal2_bars.lef"), str(missing))
    assert done.returncode == 1
    assert done.stdout.strip() == f"block failed: the LEF {missing} is missing"
    assert not (tmp_path / "out").exists()


def reasons(log, report):
    return verdict.reasons((CASES / log).read_text(), CASES / report)


def test_clean_log_and_empty_report_pass():
    assert reasons("clean_log.txt", "empty.rpt") == []


@pytest.mark.parametrize("log, report, reason", [
    ("clean_log.txt", "one_violation.rpt", "the detailed router left 1 violation,"),
    ("clean_log.txt", "no_such.rpt", "no_such.rpt is missing"),
    ("clean_log.txt", "garbled.rpt", "garbled.rpt ends in a violation with no bbox"),
    ("unrouted_log.txt", "empty.rpt", "net latch_in3 is not routed"),
    ("no_access_log.txt", "no_such.rpt", "[ERROR DRT-0073] No access point for latch0/D (uttile_idice_lat)."),
])
def test_failed_run(log, report, reason):
    found = reasons(log, report)
    assert found and reason in found[0]


def test_unreadable_report_fails(tmp_path):
    report = tmp_path / "binary.rpt"
    report.write_bytes(b"violation type: Short\n\xff\xfe\x00")
    assert "cannot be read" in reasons("clean_log.txt", report)[0]


@pytest.mark.parametrize("change, reason", [
    (("block: violations 0", "block: violations 2"), "the log counts 2 violations but the DRC report"),
    (("block: routed 1", "block: routed 0"), "design_is_routed finds unrouted nets"),
    (("block: done\n", ""), "OpenROAD stopped before the end of block.tcl"),
    (("block: violations 0\n", ""), "the log gives no count of violations"),
    (("block: done\n", "[ERROR GRT-0119] Routing congestion too high.\nblock: done\n"), "[ERROR GRT-0119]"),
])
def test_a_log_that_disagrees_fails(tmp_path, change, reason):
    log = (CASES / "clean_log.txt").read_text()
    assert change[0] in log
    found = verdict.reasons(log.replace(*change), CASES / "empty.rpt")
    assert found and reason in found[0]


def test_a_stray_line_in_the_report_fails(tmp_path):
    report = tmp_path / "stray.rpt"
    report.write_text((CASES / "one_violation.rpt").read_text() + "total 1\n")
    assert "garbled at line 4" in verdict.reasons((CASES / "clean_log.txt").read_text(), report)[0]


def test_two_violations_count_as_two(tmp_path):
    report = tmp_path / "two.rpt"
    report.write_text((CASES / "one_violation.rpt").read_text() * 2)
    assert verdict.count_violations(report) == 2
