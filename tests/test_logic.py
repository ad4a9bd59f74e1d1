import os
import subprocess
import sys
from pathlib import Path

import pytest

from tektrimref import logic
from tektrimref.logic import BenchError

CASES = Path(__file__).parent / "cases" / "logic"
ROOT = Path(__file__).resolve().parents[1]


def read(name):
    return (CASES / name).read_text()


def edited(old, new):
    text = read("good.log")
    assert old in text
    return text.replace(old, new)


# SUMMARY LINES
def test_clean_log():
    assert logic.parse(read("good.log")) == {"vectors": 147457, "failures": 0, "reset_unknowns": 0}


def test_log_with_failures():
    # snx without its reset gate: with reset held, the 8192 vectors with b4 high give snx 1 and a wrong
    # code (two failures each), the 53,248 reset-test vectors with b4 high give snx 1, and the 8193 with
    # b4 unknown leave snx unknown
    counts = logic.parse(read("failures.log"))
    assert counts == {"vectors": 147457, "failures": 69632, "reset_unknowns": 8193}


@pytest.mark.parametrize("log", ["truncated.log", "garbled.log"])
def test_bad_logs_fail(log):
    with pytest.raises(BenchError):
        logic.parse(read(log))


@pytest.mark.parametrize("old, new", [
    ("failures = 0", "failures = -1"),
    ("failures = 0", "failures = 0.5"),
    ("failures = 0", "failures ="),
    ("failures = 0\n", "failures = 0\nfailures = 0\n"),
    ("reset_unknowns = 0\n", ""),
    ("vectors = 147457", "vectors = 145"),
    ("vectors = 147457", "vectors = 32769"),
    ("vectors = 147457", "vectors = 0"),
    ("vectors = 147457\n", "vectors = 147457\nerror: out of memory\n"),
    ("vectors = 147457", "end of trim_decoder_tb\nvectors = 147457"),
    ("end of trim_decoder_tb", "end of trim_decode"),
])
def test_edited_logs_fail(old, new):
    with pytest.raises(BenchError):
        logic.parse(edited(old, new))


def test_empty_log_fails():
    with pytest.raises(BenchError, match="end"):
        logic.parse("")


# SUMS OVER THE RUNS
@pytest.mark.parametrize("order", [("rtl", "netlist"), ("netlist", "rtl")])
def test_figures_sum_both_runs(order):
    counts = [{"vectors": 147457, "failures": 3, "reset_unknowns": 1},
              {"vectors": 147457, "failures": 5, "reset_unknowns": 2}]
    runs = dict(zip(order, counts))
    assert logic.combine(runs) == {"failures": 8, "reset_unknowns": 3}


def test_no_runs_fail():
    with pytest.raises(BenchError):
        logic.combine({})


# BENCH
def test_bench_without_its_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "tektrimref.logic"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert "=" not in result.stdout


def test_testbench_on_the_rtl(tmp_path):
    counts = logic.simulate("rtl", [ROOT / "rtl" / "trim_decoder.sv"], tmp_path)
    assert counts == {"vectors": 147457, "failures": 0, "reset_unknowns": 0}


# The planted fault breaks the first output only, so these cover the second output and the TC code.
@pytest.mark.parametrize("old, new", [
    ("assign tp  = t_magnitude & {4{~t_sign}};", "assign tp  = t_magnitude;"),
    ("assign tn  = t_magnitude & {4{t_sign}};", "assign tn  = t_magnitude & {4{~t_sign}};"),
    ("assign tnx = t_sign & rst_n;", "assign tnx = t_sign;"),
    ("assign tc = c & {4{rst_n}};", "assign tc = c;"),
    ("assign tc = c & {4{rst_n}};", "assign tc = {c[2:0], c[3]} & {4{rst_n}};"),
])
def test_testbench_catches_broken_rtl(tmp_path, old, new):
    text = (ROOT / "rtl" / "trim_decoder.sv").read_text()
    assert old in text
    broken = tmp_path / "trim_decoder.sv"
    broken.write_text(text.replace(old, new))
    counts = logic.simulate("broken", [broken], tmp_path)
    assert counts["vectors"] == 147457
    assert counts["failures"] > 0
