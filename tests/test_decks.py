import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from tektrimref.trim import deck_text

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = sorted(path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
INCLUDE = re.compile(r"\s*\.include\s+(\S+)", re.IGNORECASE)


def read(config):
    """A configuration with the files that it includes, their tables merged and their lists joined."""
    text = tomllib.loads(config.read_text())
    included = text.pop("include", [])
    for path in [included] if isinstance(included, str) else included:
        for key, value in read(ROOT / path).items():
            if isinstance(value, list):
                text[key] = text.get(key, []) + value
            else:
                assert key not in text, f"{config.name} and {path} both hold {key}"
                text[key] = value
    return text


def listed_cells(config):
    """Every cell that a configuration lists, in its library, its own cell entries or a bench."""
    text = read(config)
    cells = set(text["library"]["cells"])
    cells.update(cell["name"] for cell in text.get("cell", []))
    for bench in text.get("bench", []):
        listed = bench.get("cell", [])
        cells.update([listed] if isinstance(listed, str) else listed)
    return cells


def decks(config):
    """The decks that a configuration's benches run."""
    return [ROOT / bench["deck"] for bench in read(config).get("bench", []) if "deck" in bench]


def included(deck):
    """The deck and the bench files that it includes from its own folder, in the order read."""
    found, pending = [], [deck]
    while pending:
        path = pending.pop(0)
        if path in found:
            continue
        found.append(path)
        for line in path.read_text().splitlines():
            match = INCLUDE.match(line)
            if match:
                target = (path.parent / match.group(1)).resolve()
                if target.parent == deck.parent.resolve() and target.is_file():
                    pending.append(target)
    return found


def own_copies(text, cells):
    """Included files of the project's ip folder that hold a listed cell."""
    found = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match and Path(match.group(1)).parent.name == "ip" and Path(match.group(1)).stem in cells:
            found.append(match.group(1))
    return found


RUNS = [(config, deck) for config in CONFIGS for deck in decks(config)]


DRAWN = {"tektrim_array", "tektrim_bias", "tektrim_ctat", "tektrim_tc", "tektrim_tree"}


def test_every_configuration_lists_every_drawn_leaf():
    for config in CONFIGS:
        assert DRAWN <= listed_cells(config), config.name


def test_every_bench_deck_is_run_by_a_configuration():
    run = {path.resolve() for _, deck in RUNS for path in included(deck)}
    assert sorted(path.name for path in (ROOT / "tb").glob("*.sp") if path.resolve() not in run) == []


def test_trim_deck_reads_no_own_copy_of_a_listed_cell(tmp_path):
    text = deck_text("trim", tmp_path / "header.spice", tmp_path / "netlist.spice", ROOT)
    assert own_copies(text, listed_cells(ROOT / "signoff" / "tektrimref.toml")) == []
    assert ".include " + str((tmp_path / "netlist.spice").resolve()) in text


@pytest.mark.parametrize("config, deck", RUNS, ids=[f"{config.stem}-{deck.name}" for config, deck in RUNS])
def test_bench_decks_read_no_own_copy_of_a_cell_of_their_configuration(config, deck):
    cells = listed_cells(config)
    assert [copy for path in included(deck) for copy in own_copies(path.read_text(), cells)] == []


def test_an_own_copy_is_caught(tmp_path):
    text = deck_text("trim", tmp_path / "header.spice", tmp_path / "netlist.spice", ROOT)
    planted = text.replace(".include", f".include {ROOT}/ip/tektrim_array.sp\n.include", 1)
    cells = listed_cells(ROOT / "signoff" / "tektrimref.toml")
    assert own_copies(planted, cells) == [f"{ROOT}/ip/tektrim_array.sp"]


def test_a_deck_that_includes_a_cell_of_its_own_configuration_is_caught(tmp_path):
    (tmp_path / "harness.sp").write_text(".include ../ip/tektrim_bias.sp\n")
    deck = tmp_path / "bias.sp"
    deck.write_text("* planted deck\n.include ../ip/tektrim_decoder.sp\n.include harness.sp\n.end\n")
    cells = listed_cells(ROOT / "signoff" / "tektrim_bias.toml")
    assert [copy for path in included(deck) for copy in own_copies(path.read_text(), cells)] == [
        "../ip/tektrim_bias.sp"]
    models = listed_cells(ROOT / "signoff" / "tektrimref.toml")
    assert [copy for path in included(deck) for copy in own_copies(path.read_text(), models)] == [
        "../ip/tektrim_decoder.sp", "../ip/tektrim_bias.sp"]


def run_generator(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tb" / "steps_gen.py"), *arguments], capture_output=True,
                          text=True)


def test_steps_decks_are_the_generator_output():
    result = run_generator("--check")
    assert result.returncode == 0, result.stderr


def test_a_stale_steps_deck_is_caught(tmp_path):
    copy = tmp_path / "tb"
    shutil.copytree(ROOT / "tb", copy)
    deck = copy / "steps.sp"
    deck.write_text(deck.read_text().replace("option reltol=1e-5", "option reltol=1e-4"))
    result = subprocess.run([sys.executable, str(copy / "steps_gen.py"), "--check"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "steps.sp" in result.stderr
