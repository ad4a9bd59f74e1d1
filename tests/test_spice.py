import os
import subprocess
import sys
from pathlib import Path

import pytest

from tektrimref.spice import SpiceError, check_log, deck_gminfactor

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def test_complete_log_passes():
    check_log((CASES / "steps_good.log").read_text())


def test_truncated_log_fails():
    with pytest.raises(SpiceError, match="truncated"):
        check_log((CASES / "steps_truncated.log").read_text())


def test_fallback_note_fails():
    with pytest.raises(SpiceError, match="transient fallback"):
        check_log((CASES / "steps_fallback.log").read_text())


def test_error_line_fails():
    with pytest.raises(SpiceError, match="no such device"):
        check_log((CASES / "steps_failed_alter.log").read_text())


def test_marker_must_stand_alone():
    with pytest.raises(SpiceError, match="truncated"):
        check_log("echo tektrim_end\n")


def test_gmin_factor_is_read_from_an_included_header(tmp_path):
    (tmp_path / "header.spice").write_text(".option seed=1 reltol=1e-4 noopiter gminfactor=3\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n.include {tmp_path / 'header.spice'}\n.end\n")
    assert deck_gminfactor(deck) == "3"
    deck.write_text("title\n* gminfactor=5 in a comment\n.end\n")
    assert deck_gminfactor(deck) == "10"


# LIBNGSPICE SESSION

SESSION = """
import sys
from tektrimref.spice import Session
session = Session(sys.argv[1], sys.argv[2], sys.argv[3])
session.op()
print(session.value("vamm#branch"))
session.close()
"""


def run_session(tmp_path, deck):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return subprocess.run(
        [sys.executable, "-c", SESSION, str(CASES / deck), str(tmp_path / "session.log"), str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_session_reads_the_output_current(tmp_path):
    result = run_session(tmp_path, "session_good.sp")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(10.4e-6, rel=1e-9)
    assert "tektrim_end" in (tmp_path / "session.log").read_text()


def test_session_fails_on_the_transient_fallback(tmp_path):
    result = run_session(tmp_path, "session_hard_node.sp")
    assert result.returncode != 0
    assert "transient fallback" in result.stderr
    assert result.stdout == ""


# the first operating point fails through an injected error line, as a failed gmin and source stepping does
FLAKY = """
import sys
from tektrimref.spice import Session, SpiceError


class Flaky(Session):
    failed = False

    def command(self, text):
        if text == "op" and not self.failed:
            self.failed = True
            self.output.append("Error: injected failure of the first operating point")
            raise SpiceError("op: injected")
        return super().command(text)


session = Flaky(sys.argv[1], sys.argv[2], sys.argv[3])
session.op()
print(session.value("vamm#branch"), session.retries)
session.close()
"""


def test_a_failed_operating_point_is_retried_once_and_logged(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(
        [sys.executable, "-c", FLAKY, str(CASES / "session_good.sp"), str(tmp_path / "session.log"), str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    current, retries = result.stdout.split()
    assert float(current) == pytest.approx(10.4e-6, rel=1e-9)
    assert retries == "1"
    log = (tmp_path / "session.log").read_text()
    assert "retry 1: the operating point failed" in log
    assert "option gminfactor=2" in log and "option gminfactor=10" in log
    assert "operating points retried: 1" in log


def test_bench_without_its_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    for command in (["tektrimref.tree", "trim"], ["tektrimref.trim_range"]):
        result = subprocess.run([sys.executable, "-m", *command], cwd=ROOT, env=environment,
                                capture_output=True, text=True, timeout=120)
        assert result.returncode != 0
        assert "SIGNOFF_DIR is not set" in result.stderr
        assert " = " not in result.stdout
