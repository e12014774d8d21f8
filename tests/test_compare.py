import pytest

from uttile.compare import CompareError, latch_figures, parse
from uttile.rules import kit_root


def test_figures_at_the_point(cases):
    figures = latch_figures(parse(cases / "liberty" / "latch.lib"), "case_latch")
    assert figures == pytest.approx({"area_um2": 12.5, "clock_to_output_ns": 0.5, "writing_edge_fj": 20.0,
                                     "clock_edge_fj": 3.0})


def test_point_off_the_grid_fails(cases):
    with pytest.raises(CompareError, match="load 0.03 pF is not on its grid"):
        latch_figures(parse(cases / "liberty" / "latch.lib"), "case_latch", load=0.03)


def test_missing_cell_fails(cases):
    with pytest.raises(CompareError, match="has no cell nothing"):
        latch_figures(parse(cases / "liberty" / "latch.lib"), "nothing")


def test_garbled_and_missing_files_fail(tmp_path, cases):
    text = (cases / "liberty" / "latch.lib").read_text()
    (tmp_path / "open.lib").write_text(text.rsplit("}", 1)[0])
    with pytest.raises(CompareError, match="expected '}'|ends inside a group"):
        parse(tmp_path / "open.lib")
    (tmp_path / "binary.lib").write_bytes(b"\xff\xfe library")
    with pytest.raises(CompareError, match="binary.lib"):
        parse(tmp_path / "binary.lib")
    with pytest.raises(CompareError, match="missing.lib"):
        parse(tmp_path / "missing.lib")


def test_kit_latch_reads():
    library = parse(kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
    figures = latch_figures(library, "sg13g2_dlhq_1")
    assert figures["area_um2"] == pytest.approx(30.8448)
    assert 0.1 < figures["clock_to_output_ns"] < 1
