import os
import subprocess
import sys
from pathlib import Path

import pytest

from tektrimref.spice import SpiceError, check_log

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


# LIBNGSPICE SESSION

SESSION = """
import sys
from tektrimref.spice import Session
session = Session(sys.argv[1], sys.argv[2], sys.argv[3])
session.command("op")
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


def test_bench_without_its_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    for module in ("tektrimref.trim", "tektrimref.trim_range"):
        result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                                capture_output=True, text=True, timeout=120)
        assert result.returncode != 0
        assert "SIGNOFF_DIR is not set" in result.stderr
        assert " = " not in result.stdout
