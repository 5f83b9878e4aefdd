"""Latch-up tie distance tests, on small layouts written here"""

import math
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, figures

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE = (0.0, 0.0, 1.0, 1.0)


def write_gds(path, boxes, name="cut"):
    """Write one top cell of boxes given as (layer, (x1, y1, x2, y2)) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def ptap(box=TIE):
    return [(ACTIV, box), (PSD, box)]


def dot(x, y, size=0.02):
    """A small Activ square whose lower left corner is at (x, y)."""
    return (ACTIV, (x, y, x + size, y + size))


def run(*args):
    python = os.environ.get("PYTHON_EXE") or sys.executable
    return subprocess.run([python, str(ROOT / "scripts" / "latchup.py"), *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def outward(distance, degrees):
    """Lower left corner of a dot that lies the distance away from the tie's upper right corner."""
    return 1.0 + distance * math.cos(math.radians(degrees)), 1.0 + distance * math.sin(math.radians(degrees))


@pytest.mark.parametrize("degrees", [0, 30, 45, 90])
def test_substrate_tie_reach(tmp_path, degrees):
    near = write_gds(tmp_path / "near.gds", ptap() + [dot(*outward(19.6, degrees))])
    far = write_gds(tmp_path / "far.gds", ptap() + [dot(*outward(20.4, degrees))])
    result = run(near)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == {"cut.lu_a_parts": 0, "cut.lu_b_parts": 0}
    result = run(far)
    assert result.returncode == 1
    assert figures(result.stdout)["cut.lu_b_parts"] == 1
    assert "LU.b" in result.stdout


def test_distance_option_scales(tmp_path):
    path = write_gds(tmp_path / "cut.gds", ptap() + [dot(11.0, 0.5)])
    assert run("--distance", 12, path).returncode == 0
    assert run("--distance", 9, path).returncode == 1
    assert run("--distance", 20, path).returncode == 0


def test_far_end_of_a_long_shape(tmp_path):
    # a strip from 5 to 30 um beyond the tie's edge: the kit's deck keeps it whole, the rule wants
    # its far 10 um reported
    path = write_gds(tmp_path / "cut.gds", ptap() + [(ACTIV, (6.0, 0.0, 31.0, 1.0))])
    result = run(path)
    assert result.returncode == 1
    line = [text for text in result.stdout.splitlines() if "LU.b" in text]
    assert len(line) == 1
    assert "(21.00, 0.00) to (31.00, 1.00)" in line[0], line[0]


def test_far_end_on_the_left(tmp_path):
    path = write_gds(tmp_path / "cut.gds", ptap((30.0, 0.0, 31.0, 1.0)) + [(ACTIV, (0.0, 0.0, 29.0, 1.0))])
    result = run(path)
    assert result.returncode == 1
    assert "(0.00, 0.00) to (10.00, 1.00)" in result.stdout, result.stdout


def test_tie_in_nwell_is_no_substrate_tie(tmp_path):
    well = (NWELL, (-2.0, -2.0, 3.0, 3.0))
    path = write_gds(tmp_path / "cut.gds", ptap() + [well, dot(10.0, 0.5), dot(40.0, 0.5)])
    result = run(path)
    assert result.returncode == 1
    # the dot at 10 um has no tie outside the well; the tie inside it ties nothing in PWell
    assert figures(result.stdout)["cut.lu_b_parts"] == 2


def test_nwell_tie_reach(tmp_path):
    well = (NWELL, (-5.0, -5.0, 40.0, 5.0))
    ntap = (ACTIV, TIE)
    near = write_gds(tmp_path / "near.gds", [well, ntap, (ACTIV, (20.5, 0.0, 21.0, 1.0)), (PSD, (20.5, 0.0, 21.0, 1.0))])
    far = write_gds(tmp_path / "far.gds", [well, ntap, (ACTIV, (21.5, 0.0, 22.0, 1.0)), (PSD, (21.5, 0.0, 22.0, 1.0))])
    result = run(near)
    assert result.returncode == 0, result.stdout
    result = run(far)
    assert result.returncode == 1
    assert figures(result.stdout) == {"cut.lu_a_parts": 1, "cut.lu_b_parts": 0}
    assert "LU.a" in result.stdout


@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_every_file_is_reported_in_either_order(tmp_path, order):
    paths = {"good": write_gds(tmp_path / "good.gds", ptap() + [dot(5.0, 0.5)], name="good"),
             "bad": write_gds(tmp_path / "bad.gds", ptap() + [dot(25.0, 0.5)], name="bad")}
    result = run(*(paths[key] for key in order))
    assert result.returncode == 1
    values = figures(result.stdout)
    assert values["good.lu_b_parts"] == 0 and values["bad.lu_b_parts"] == 1


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode == 2
    assert "latchup:" in result.stderr and not figures(result.stdout)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "cut.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03 not a layout")
    result = run(path)
    assert result.returncode == 2
    assert "latchup:" in result.stderr and not figures(result.stdout)


def test_layout_without_activ_fails(tmp_path):
    result = run(write_gds(tmp_path / "cut.gds", [(NWELL, (0.0, 0.0, 5.0, 5.0))]))
    assert result.returncode == 2
    assert "no Activ" in result.stderr


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "cut.gds"
    layout.write(str(path))
    result = run(path)
    assert result.returncode == 2
    assert "2 top cells" in result.stderr


def test_planted_bias_fault_is_caught(tmp_path):
    """The bias drawn without the right-hand ties of its wide NMOS must fail LU.b."""
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patch = ROOT / "tests" / "faults" / "bias_right_tie.patch"
    applied = subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    python = os.environ.get("PYTHON_EXE") or sys.executable
    drawn = subprocess.run([python, "layout/bias.py"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert drawn.returncode == 0, drawn.stderr
    result = run(tmp_path / "build" / "gds" / "bias.gds")
    assert result.returncode == 1
    assert figures(result.stdout) == {"bias.lu_a_parts": 0, "bias.lu_b_parts": 1}
