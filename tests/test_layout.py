import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]

BLOCKS = {
    "tektrim_array": ("vdd vss vbp vbn iout sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 snx".split(), (150.0, 150.0)),
    "tektrim_bias": ("vdd vss vbp vbn pd".split(), (120.0, 120.0)),
    "tektrim_ctat": ("vdd vss vbc pd".split(), (70.0, 70.0)),
    "tektrim_tc": ("vdd vss vbp vbn vbc iout_tc tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tnx tc0 tc1 tc2 tc3".split(),
                   (140.0, 150.0)),
    "tektrim_tree": (["vdd", "vss", "iin"] + [f"en{k}" for k in range(12)] + [f"out{k}" for k in range(12)],
                     (200.0, 120.0)),
}


@pytest.mark.parametrize("block", sorted(BLOCKS))
def test_block_fits_and_labels_every_port_in_its_top_cell(tmp_path, block):
    ports, (width, height) = BLOCKS[block]
    gds = tmp_path / f"{block}.gds"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / f"{block}.py"), str(gds)], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr

    library = gdstk.read_gds(str(gds))
    (top,) = library.top_level()
    assert top.name == block
    (x0, y0), (x1, y1) = top.bounding_box()
    assert x1 - x0 <= width and y1 - y0 <= height
    assert sorted({label.text for label in top.labels}) == sorted(ports)
