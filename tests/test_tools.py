import os
import stat
import subprocess
import sys
import time
from pathlib import Path

import pytest

from tektrimref import flow, logic, tools
from tektrimref.figures import BenchError

ROOT = Path(__file__).resolve().parents[1]


def stand_in(folder, name, body):
    """An executable shell script of the given body."""
    path = folder / name
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


# MAPPING WITHOUT A TERMINAL
def test_mapping_without_term_from_a_long_run_folder(tmp_path, monkeypatch):
    # signoff runs a bench in a long run folder; with TERM unset ABC's readline hung on a TMPDIR there
    folder = tmp_path / ("run_" + "x" * 100)
    folder.mkdir()
    assert len(str(folder)) > 100
    monkeypatch.delenv("TERM", raising=False)
    monkeypatch.delenv("YOSYS", raising=False)
    monkeypatch.setenv("TMPDIR", str(folder))
    monkeypatch.setattr(tools, "YOSYS_LIMIT", 120)
    netlist = logic.map_decoder(folder)
    assert "sg13g2_" in netlist.read_text()


def test_yosys_gets_a_short_temporary_folder_that_is_removed(tmp_path, monkeypatch):
    monkeypatch.setenv("TMPDIR", str(tmp_path / ("long" * 30)))
    monkeypatch.setenv("YOSYS", str(stand_in(tmp_path, "yosys", 'echo "$TMPDIR"\n')))
    text = tools.yosys([], tmp_path, tmp_path / "yosys.log")
    temporary = Path(text.strip())
    assert temporary.parent == tools.SYSTEM_TEMP
    assert len(str(temporary)) < 45
    assert not temporary.exists()


# TIME LIMITS
def test_yosys_that_never_returns_fails_the_logic_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("YOSYS", str(stand_in(tmp_path, "yosys", "sleep 600 &\nwait\n")))
    monkeypatch.setattr(tools, "YOSYS_LIMIT", 2)
    with pytest.raises(tools.TimedOut, match="limit of 2 s"):
        logic.map_decoder(tmp_path)


def test_time_out_ends_the_children(tmp_path):
    marker = tmp_path / "child.pid"
    script = stand_in(tmp_path, "hang", f"sleep 600 &\necho $! > {marker}\nwait\n")
    with pytest.raises(tools.TimedOut):
        tools.run([str(script)], "hang", tmp_path, tmp_path / "hang.log", limit=2)
    child = int(marker.read_text())
    # SIGKILL is delivered when the child is next scheduled, which on a loaded machine may come after raise returns:
    # look up to 500 times, 10 ms apart
    for _ in range(500):
        if not alive(child):
            break
        time.sleep(0.01)
    assert not alive(child)


def alive(pid):
    """Whether the sleep of that process id still runs (a zombie or another program under a reused id does not)."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)
        name = Path(f"/proc/{pid}/comm").read_text().strip()
    except OSError:
        return False
    return name == "sleep" and fields[1].split()[0] != "Z"


def test_failing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("YOSYS", str(stand_in(tmp_path, "yosys", "exit 3\n")))
    with pytest.raises(BenchError, match="exited with 3"):
        tools.yosys([], tmp_path, tmp_path / "yosys.log")


def test_make_target_fails_with_yosys(tmp_path):
    environment = dict(os.environ, YOSYS=str(stand_in(tmp_path, "yosys", "exit 1\n")))
    result = subprocess.run([sys.executable, "-m", "tektrimref.tools", "yosys", str(tmp_path / "out.log"), "-q"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "yosys exited with 1" in result.stderr


def test_flow_synthesis_that_never_returns_fails(tmp_path, monkeypatch):
    home = tmp_path / "flow"
    home.mkdir()
    (home / "Makefile").write_text("synth:\n\tsleep 600\n")
    work = tmp_path / "work"
    work.mkdir()
    monkeypatch.setenv("FLOW_HOME", str(home))
    with pytest.raises(flow.FlowError, match="limit of 2 s"):
        flow.make(work, ["synth"], tmp_path / "synth.log", limit=2)
