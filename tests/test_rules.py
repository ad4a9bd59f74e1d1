import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from tektrimref.figures import BenchError
from tektrimref.rules import worse

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

# ptap with its corner on the origin
TIE = [
    (ACTIV, (-2, -2), (0, 0)),
    (PSD, (-2.3, -2.3), (0.3, 0.3)),
    (CONT, (-1.08, -1.08), (-0.92, -0.92)),
]

# a PMOS-like active in a well, a bare pSD patch and an ntap, none of which is a tie or N+ in the substrate
DECOYS = [
    (ACTIV, (21, 16), (23, 18)),
    (PSD, (20.8, 15.8), (23.2, 18.2)),
    (NWELL, (20.5, 15.5), (24, 19)),
    (PSD, (21, 5), (23, 7)),
    (ACTIV, (60, 60), (62, 62)),
    (NWELL, (59, 59), (63, 63)),
]


def interpreter():
    python = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    assert Path(python).is_file(), f"no KLayout interpreter at {python}"
    return python


def write_gds(path, rectangles):
    library = gdstk.Library()
    cell = library.new_cell("top")
    for (layer, datatype), corner, opposite in rectangles:
        cell.add(gdstk.rectangle(corner, opposite, layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def run_rules(path):
    return subprocess.run([interpreter(), str(SCRIPT), str(path)], capture_output=True, text=True, timeout=300)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert sorted(values) == ["lu_b_um", "wide_space_errors"]
    return float(values["lu_b_um"]), int(values["wide_space_errors"])


def assert_fails(result):
    assert result.returncode != 0
    assert result.stderr.strip()
    assert "=" not in result.stdout


# LU.B
@pytest.mark.parametrize("far_corner, distance", [((20, 15), 25.0), ((7.2, 9.6), 12.0)])
def test_farthest_nplus_corner(tmp_path, far_corner, distance):
    nplus = (ACTIV, (far_corner[0] - 4, 0), far_corner)
    lu_b, _ = figures(run_rules(write_gds(tmp_path / "lu_b.gds", TIE + DECOYS + [nplus])))
    assert lu_b == pytest.approx(distance, abs=0.01)


def test_nplus_centre_inside_a_tie_ring(tmp_path):
    ring = [
        (ACTIV, (-3, -3), (33, -1)),
        (ACTIV, (-3, 31), (33, 33)),
        (ACTIV, (-3, -1), (-1, 31)),
        (ACTIV, (31, -1), (33, 31)),
        (PSD, (-3.3, -3.3), (33.3, -0.7)),
        (PSD, (-3.3, 30.7), (33.3, 33.3)),
        (PSD, (-3.3, -0.7), (-0.7, 30.7)),
        (PSD, (30.7, -0.7), (33.3, 30.7)),
    ]
    lu_b, _ = figures(run_rules(write_gds(tmp_path / "ring.gds", ring + [(ACTIV, (0, 0), (30, 30))])))
    assert lu_b == pytest.approx(16.0, abs=0.01)


def test_nplus_without_a_tie_fails(tmp_path):
    assert_fails(run_rules(write_gds(tmp_path / "no_tie.gds", [(ACTIV, (0, 0), (5, 5))])))


# WIDE-LINE SPACING
@pytest.mark.parametrize("layer, width, run, gap, errors", [
    (METAL2, 1, 5, 0.20, 1),
    (METAL2, 1, 5, 0.24, 0),
    (METAL1, 0.25, 5, 0.20, 0),
    (METAL1, 0.5, 5, 0.20, 1),
    (METAL3, 12, 20, 0.5, 1),
    (METAL3, 12, 20, 0.6, 0),
    (METAL2, 0.3, 5, 0.2, 0),
    (TOPMETAL2, 6, 60, 4.0, 1),
    (TOPMETAL2, 6, 60, 5.0, 0),
])
def test_wide_line_space(tmp_path, layer, width, run, gap, errors):
    lines = [(layer, (0, 0), (run, width)), (layer, (0, width + gap), (run, 2 * width + gap))]
    nplus = [(ACTIV, (-6, -6), (-4, -4))]
    _, found = figures(run_rules(write_gds(tmp_path / "metal.gds", TIE + nplus + lines)))
    assert found == errors


# FAILURES
def test_missing_gds_fails(tmp_path):
    assert_fails(run_rules(tmp_path / "absent.gds"))


def test_empty_gds_fails(tmp_path):
    assert_fails(run_rules(write_gds(tmp_path / "empty.gds", [])))


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a GDS stream\n")
    assert_fails(run_rules(path))


def test_bench_without_run_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "tektrimref.rules"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert_fails(result)
    assert "SIGNOFF_DIR" in result.stderr


# WORSE OF THE TWO BLOCKS
@pytest.mark.parametrize("first, second", [
    ({"lu_b_um": 16.8, "wide_space_errors": 0.0}, {"lu_b_um": 14.7, "wide_space_errors": 4.0}),
    ({"lu_b_um": 14.7, "wide_space_errors": 4.0}, {"lu_b_um": 16.8, "wide_space_errors": 0.0}),
])
def test_bench_takes_the_worse_block_for_each_figure(first, second):
    assert worse([first, second]) == {"lu_b_um": 16.8, "wide_space_errors": 4.0}


def test_bench_with_no_block_fails():
    with pytest.raises(BenchError):
        worse([])
