import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from uttile.rules import kit_root

ROOT = Path(__file__).resolve().parent.parent
CELL = "uttile_idice_lat"


def run(project, *words, pdk_root=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    if pdk_root is not None:
        environment["PDK_ROOT"] = pdk_root
    return subprocess.run([sys.executable, "-m", "uttile", *words], cwd=project, env=environment,
                          capture_output=True, text=True, timeout=300)


def snapshot(folder):
    """Each file's bytes, inode and time, so that a rewrite with equal bytes shows too."""
    found = {}
    for path in sorted(folder.rglob("*")):
        if path.is_file():
            status = path.stat()
            found[str(path.relative_to(folder))] = (path.read_bytes(), status.st_ino, status.st_mtime_ns)
    return found


@pytest.fixture
def project(tmp_path):
    shutil.copytree(ROOT / "cells" / CELL, tmp_path / "cells" / CELL)
    done = run(tmp_path, "build", CELL)
    assert done.returncode == 0, done.stderr
    assert sorted(snapshot(tmp_path / "build")) == [f"gds/{CELL}.gds", f"lef/{CELL}.lef", f"schematic/{CELL}.spice"]
    return tmp_path


def stick(project):
    return project / "cells" / CELL / f"{CELL}.stk"


def unknown_keyword(project):
    path = stick(project)
    line = len(path.read_text().splitlines()) + 1
    path.write_text(path.read_text() + "frobnicate w3\n")
    return CELL, None, f"{path.relative_to(project)}:{line}: unknown keyword 'frobnicate'"


def binary_stick(project):
    stick(project).write_bytes(b"cell uttile_idice_lat\nsites 32\n\xff\xfe\x00\x01\n")
    return CELL, None, f"{stick(project).relative_to(project)}:3: not a text file"


def missing_wires(project):
    wires = stick(project).with_suffix(".wires")
    wires.unlink()
    return CELL, None, f"{wires.relative_to(project)}: wires file is missing; run python -m uttile route {CELL}"


def no_such_cell(project):
    return "nosuch", None, "cells/nosuch: no such cell"


def no_kit(project):
    return CELL, "nokit", "process kit ihp-sg13g2 is not installed under nokit"


def the_kit_folder(project):
    folder = kit_root()
    return CELL, str(folder), (f"{folder} is the folder of ihp-sg13g2 itself; "
                               f"PDK_ROOT must name the folder that holds it, {folder.parent}")


@pytest.mark.parametrize("damage", [unknown_keyword, binary_stick, missing_wires, no_such_cell, no_kit, the_kit_folder])
def test_a_bad_input_names_itself_and_keeps_the_build(project, damage):
    before = snapshot(project / "build")
    name, pdk_root, message = damage(project)
    done = run(project, "build", name, pdk_root=pdk_root)
    assert done.returncode == 1
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"uttile: {message}"), done.stderr
    assert snapshot(project / "build") == before


def test_a_good_build_replaces_every_view(project):
    before = snapshot(project / "build")
    done = run(project, "build", CELL)
    assert done.returncode == 0, done.stderr
    after = snapshot(project / "build")
    assert sorted(after) == sorted(before)
    assert all(after[name][1:] != before[name][1:] for name in before)
    assert [path.name for path in (project / "build").iterdir() if path.name.startswith(".")] == []
