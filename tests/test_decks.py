import re
import tomllib
from pathlib import Path

import pytest

from tektrimref.trim import deck_text

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "tektrimref.toml"


def listed_cells():
    config = tomllib.loads(CONFIG.read_text())
    cells = set(config["library"]["cells"])
    cells.update(cell["name"] for cell in config.get("cell", []))
    for bench in config.get("bench", []):
        listed = bench.get("cell", [])
        cells.update([listed] if isinstance(listed, str) else listed)
    return cells


def own_copies(text, cells):
    """Included files of the project's ip folder that hold a listed cell."""
    found = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and Path(match.group(1)).parent.name == "ip" and Path(match.group(1)).stem in cells:
            found.append(match.group(1))
    return found


def test_the_drawn_array_is_listed():
    assert "tektrim_array" in listed_cells()


def test_trim_deck_reads_no_own_copy_of_a_listed_cell(tmp_path):
    text = deck_text("trim", tmp_path / "header.spice", tmp_path / "netlist.spice", ROOT)
    assert own_copies(text, listed_cells()) == []
    assert ".include " + str((tmp_path / "netlist.spice").resolve()) in text


@pytest.mark.parametrize("deck", sorted(path.name for path in (ROOT / "tb").glob("*.sp")))
def test_bench_decks_read_no_own_copy_of_a_listed_cell(deck):
    assert own_copies((ROOT / "tb" / deck).read_text(), listed_cells()) == []


def test_an_own_copy_is_caught(tmp_path):
    text = deck_text("trim", tmp_path / "header.spice", tmp_path / "netlist.spice", ROOT)
    planted = text.replace(".include", f".include {ROOT}/ip/tektrim_array.sp\n.include", 1)
    assert own_copies(planted, listed_cells()) == [f"{ROOT}/ip/tektrim_array.sp"]
