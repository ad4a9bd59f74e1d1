import re
from pathlib import Path

import pytest

from tektrimref import tree
from tektrimref.trim import deck_text

ROOT = Path(__file__).resolve().parents[1]


def test_an_exact_copy_is_zero_percent():
    assert tree.copy_pct(10e-6, 10e-6) == 0


def test_copy_is_taken_against_the_input():
    assert tree.copy_pct(10.1e-6, 10e-6) == pytest.approx(1.0)
    assert tree.copy_pct(9.95e-6, 10e-6) == pytest.approx(-0.5)


def test_copy_of_no_input_fails():
    with pytest.raises(ValueError):
        tree.copy_pct(10e-6, 0)


def test_bench_loads_and_measures_every_output():
    text = tree.BENCH.format(root=ROOT)
    for k in range(tree.OUTPUTS):
        assert f"vload{k} supply load{k} 0" in text
        assert f"xload{k} out{k} load{k} tektrim_tree_load" in text
    saved = next(line for line in text.splitlines() if line.startswith(".save"))
    assert saved.split()[1:] == (["vamm#branch", "vsup#branch", "iin"]
                                 + [f"vload{k}#branch" for k in range(tree.OUTPUTS)])


def test_bench_enables_every_output_and_leaves_the_supply_to_signoff():
    text = tree.BENCH.format(root=ROOT)
    instance = re.search(r"^xtree (.*)\n\+ (.*) tektrim_tree$", text, re.MULTILINE)
    assert instance.group(1).split() == ["supply", "0", "iin"] + ["supply"] * tree.OUTPUTS
    assert instance.group(2).split() == [f"out{k}" for k in range(tree.OUTPUTS)]
    assert "vsup supply 0 {vdd}" in text


def test_tree_deck_takes_the_tree_from_the_netlist(tmp_path):
    text = deck_text("tree_tree", tmp_path / "header.spice", tmp_path / "netlist.spice", ROOT, tree.BENCH)
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert str((tmp_path / "netlist.spice").resolve()) in includes
    assert f"{ROOT}/tb/tree_load.sp" in includes
    assert not any(Path(name).stem == "tektrim_tree" for name in includes)


def test_an_unknown_mode_is_refused():
    with pytest.raises(SystemExit):
        tree.main(["sweep"])
