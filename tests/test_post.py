import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from tektrimref import post
from tektrimref.spice import SpiceError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def folder_with(tmp_path, log):
    shutil.copy(CASES / log, tmp_path / "run.log")
    return tmp_path


def copy_case(tmp_path, name):
    shutil.copytree(CASES / name, tmp_path / name)
    return tmp_path / name


# STEPS

def test_ideal_steps_from_an_ngspice_log(tmp_path):
    figures = post.steps(folder_with(tmp_path, "steps_good.log"))
    assert [name for name, value in figures] == ["step_pct"] * 31 + ["unit_ratio"]
    assert [value for name, value in figures] == pytest.approx([1.5625] * 31 + [1.0], abs=1e-9)


@pytest.mark.parametrize("log", ["steps_truncated.log", "steps_garbled.log",
                                 "steps_fallback.log", "steps_failed_alter.log"])
def test_bad_steps_logs_fail(tmp_path, log):
    with pytest.raises((SpiceError, ValueError)):
        post.steps(folder_with(tmp_path, log))


def edited_log(tmp_path, old, new):
    text = (CASES / "steps_good.log").read_text()
    assert old in text
    (tmp_path / "run.log").write_text(text.replace(old, new))
    return tmp_path


def test_second_output_steps_read_their_own_records(tmp_path):
    log = (CASES / "steps_good.log").read_text().replace("steps_point", "tc_steps_point")
    (tmp_path / "run.log").write_text(log)
    figures = post.tc_steps(tmp_path)
    assert [name for name, value in figures] == ["tc_step_pct"] * 31 + ["tc_unit_ratio"]
    assert [value for _, value in figures] == [value for _, value in post.steps(folder_with(tmp_path, "steps_good.log"))]


def test_second_output_steps_ignore_the_reference_records(tmp_path):
    with pytest.raises(ValueError, match="codes missing"):
        post.tc_steps(folder_with(tmp_path, "steps_good.log"))


def test_repeated_code_fails(tmp_path):
    with pytest.raises(ValueError, match="repeated"):
        post.steps(edited_log(tmp_path, "steps_point 1 ", "steps_point 0 "))


def test_missing_code_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        post.steps(edited_log(tmp_path, "steps_point 1 1.05625E-05\n", ""))


def test_nan_current_fails(tmp_path):
    with pytest.raises(ValueError):
        post.steps(edited_log(tmp_path, "steps_point 1 1.05625E-05", "steps_point 1 nan"))


def test_negative_currents_are_taken_as_magnitudes(tmp_path):
    text = (CASES / "steps_good.log").read_text()
    lines = [line.replace(" 1.", " -1.").replace(" 9.", " -9.").replace(" 8.", " -8.")
             if line.startswith("steps_point") else line for line in text.splitlines()]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert [value for name, value in post.steps(tmp_path)] == pytest.approx([1.5625] * 31 + [1.0])


def test_unit_ratio_of_strong_sink_units(tmp_path):
    # sink units 10% stronger than source units: code k carries 10 uA (1 + 0.011 k) below 0
    lines = [f"steps_point {k} {1e-5 * (1 + (0.011 if k < 0 else 0.01) * k):.9E}" for k in range(-16, 16)]
    text = (CASES / "steps_good.log").read_text()
    kept = [line for line in text.splitlines() if not line.startswith("steps_point")]
    (tmp_path / "run.log").write_text("\n".join(lines + kept) + "\n")
    figures = dict(post.steps(tmp_path)[-1:])
    assert figures["unit_ratio"] == pytest.approx(1.1)


# COMPLIANCE

def test_falling_output_current_gives_positive_change(tmp_path):
    assert post.compliance(copy_case(tmp_path, "compliance")) == [("change_pct", pytest.approx(1.0))]


def test_short_sweep_fails(tmp_path):
    folder = copy_case(tmp_path, "compliance")
    data = folder / "compliance.dat"
    data.write_text("\n".join(data.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(ValueError, match="not 0 to 0.5 V"):
        post.compliance(folder)


def test_garbled_sweep_fails(tmp_path):
    folder = copy_case(tmp_path, "compliance")
    data = folder / "compliance.dat"
    data.write_text(data.read_text().replace("-9.97000000e-06", "-9.97OOOOOOe-06"))
    with pytest.raises(ValueError):
        post.compliance(folder)


def test_cut_row_fails(tmp_path):
    folder = copy_case(tmp_path, "compliance")
    data = folder / "compliance.dat"
    data.write_text(data.read_text() + " 6.00000000e-01\n")
    with pytest.raises(ValueError, match="garbled"):
        post.compliance(folder)


def test_missing_sweep_fails(tmp_path):
    folder = copy_case(tmp_path, "compliance")
    (folder / "compliance.dat").unlink()
    with pytest.raises(OSError):
        post.compliance(folder)


# START-UP

def test_startup_cases(tmp_path):
    figures = dict(post.startup(copy_case(tmp_path, "startup")))
    assert figures["settle_us"] == pytest.approx(3.7778, abs=1e-4)
    assert figures["tc_settle_us"] == pytest.approx(7.5, abs=1e-4)
    assert figures["idd_max_ua"] == pytest.approx(43.0)
    assert figures["code_settle_us"] == pytest.approx(1.0670, abs=1e-4)
    assert figures["tc_code_settle_us"] == pytest.approx(3.5, abs=1e-4)
    assert figures["tc_kick_us"] == pytest.approx(2.5, abs=1e-4)


def test_startup_without_its_second_output_fails(tmp_path):
    folder = copy_case(tmp_path, "startup")
    log = folder / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith("tc_")))
    with pytest.raises(ValueError, match="records"):
        post.startup(folder)


@pytest.mark.parametrize("trace", ["code_up.dat", "kick_up.dat"])
def test_startup_without_its_trace_fails(tmp_path, trace):
    folder = copy_case(tmp_path, "startup")
    (folder / trace).unlink()
    with pytest.raises(OSError):
        post.startup(folder)


def test_startup_log_without_end_marker_fails(tmp_path):
    folder = copy_case(tmp_path, "startup")
    log = folder / "run.log"
    log.write_text(log.read_text().replace("tektrim_end\n", ""))
    with pytest.raises(SpiceError, match="truncated"):
        post.startup(folder)


def test_startup_scale_moves_the_window(tmp_path):
    folder = copy_case(tmp_path, "startup")
    log = folder / "run.log"
    log.write_text(log.read_text().replace("1.0e-05 1\n", "1.0e-05 2\n"))
    figures = dict(post.startup(folder))
    assert figures["settle_us"] == pytest.approx(20.0)


def test_core_that_never_starts_gives_the_observed_span(tmp_path):
    folder = copy_case(tmp_path, "startup")
    data = folder / "startup_slow.dat"
    lines = data.read_text().splitlines()
    data.write_text("\n".join(lines[:2] + [" ".join(line.split()[:1] + ["1e-8"] + line.split()[2:]) for line in lines[2:]]) + "\n")
    figures = dict(post.startup(folder))
    assert figures["settle_us"] == pytest.approx(1e6 * float(lines[-1].split()[0]) - 10)


def test_trace_that_stops_before_the_ramp_ends_fails(tmp_path):
    folder = copy_case(tmp_path, "startup")
    data = folder / "startup_slow.dat"
    data.write_text("\n".join(data.read_text().splitlines()[:3]) + "\n")
    with pytest.raises(ValueError, match="before"):
        post.startup(folder)


def reference_starts_only(folder):
    log = folder / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith(("code_case", "tc_", "kick_case"))))
    for name in ("code_up.dat", "code_tc_up.dat", "kick_up.dat", "startup_tc_slow.dat", "startup_tc_fast.dat"):
        (folder / name).unlink()
    return folder


def test_bias_cases_give_the_reference_output_alone(tmp_path):
    figures = post.bias(reference_starts_only(copy_case(tmp_path, "startup")))
    assert [name for name, _ in figures] == ["settle_us", "idd_max_ua"]
    assert dict(figures)["settle_us"] == pytest.approx(3.7778, abs=1e-4)
    assert dict(figures)["idd_max_ua"] == pytest.approx(41.0)


def test_bias_log_with_a_code_case_fails(tmp_path):
    with pytest.raises(ValueError, match="records"):
        post.bias(copy_case(tmp_path, "startup"))


def test_long_ramp_holds_no_code_case(tmp_path):
    folder = reference_starts_only(copy_case(tmp_path, "startup"))
    log = folder / "run.log"
    log.write_text(log.read_text().replace(" 10e-6 ", " 1e-3 "))
    for name in ("startup_slow.dat", "startup_fast.dat"):
        data = folder / name
        lines = data.read_text().splitlines()
        data.write_text("\n".join(lines[:1] + [" ".join([f"{float(line.split()[0]) * 100:.8e}"] + line.split()[1:])
                                                for line in lines[1:]]) + "\n")
    figures = post.startup(folder, second_output=False)
    assert [name for name, _ in figures] == ["settle_us", "idd_max_ua"]


def test_long_ramp_with_a_code_case_fails(tmp_path):
    folder = copy_case(tmp_path, "startup")
    log = folder / "run.log"
    log.write_text(log.read_text().replace(" 10e-6 ", " 1e-3 "))
    with pytest.raises(ValueError, match="records"):
        post.startup(folder)


def test_startup_log_without_a_code_case_fails(tmp_path):
    with pytest.raises(ValueError, match="records"):
        post.startup(reference_starts_only(copy_case(tmp_path, "startup")))


def test_startup_log_without_a_kick_case_fails(tmp_path):
    folder = copy_case(tmp_path, "startup")
    log = folder / "run.log"
    log.write_text(log.read_text().replace("kick_case up 5e-6 1.0e-05\n", ""))
    with pytest.raises(ValueError, match="0 kick_case"):
        post.startup(folder)


def test_kick_that_never_settles_gives_the_observed_span(tmp_path):
    folder = copy_case(tmp_path, "startup")
    data = folder / "kick_up.dat"
    data.write_text(data.read_text().replace(" 2.00000000e-05  1.00000000e-05", " 2.00000000e-05  9.50000000e-06"))
    assert dict(post.startup(folder))["tc_kick_us"] == pytest.approx(15.0)


def test_startup_at_a_trimmed_tc_code_joins_the_worst_case(tmp_path):
    folder = copy_case(tmp_path, "startup")
    shutil.copy(folder / "startup_tc_slow.dat", folder / "startup_tc_c15.dat")
    data = folder / "startup_tc_c15.dat"
    data.write_text(data.read_text().replace(" 1.50000000e-05  9.80000000e-06", " 1.50000000e-05  9.00000000e-06"))
    shutil.copy(folder / "startup_fast.dat", folder / "startup_c15.dat")
    log = folder / "run.log"
    log.write_text(log.read_text().replace("code_case up", "startup_case c15 10e-6 1.002e-05 1.125\n"
                                           "tc_startup_case c15 10e-6 1.0e-05 1.109\ncode_case up", 1))
    figures = dict(post.startup(folder))
    assert figures["settle_us"] == pytest.approx(3.7778, abs=1e-4)
    assert figures["tc_settle_us"] == pytest.approx(9.5, abs=1e-4)


# CTAT LOOP START-UP

def second_output_starts_only(folder):
    log = folder / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith(("startup_case", "code_case", "tc_code_case", "kick_case"))))
    return folder


def test_ctat_startup_gives_the_second_output_alone(tmp_path):
    figures = post.ctat_startup(second_output_starts_only(copy_case(tmp_path, "startup")))
    assert figures == [("tc_settle_us", pytest.approx(7.5, abs=1e-4))]


def test_ctat_startup_with_another_case_fails(tmp_path):
    with pytest.raises(ValueError, match="records"):
        post.ctat_startup(copy_case(tmp_path, "startup"))


def test_ctat_startup_without_its_case_fails(tmp_path):
    folder = copy_case(tmp_path, "startup")
    log = folder / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True) if "_case" not in line))
    with pytest.raises(ValueError, match="0 tc_startup_case"):
        post.ctat_startup(folder)


def test_ctat_loop_that_never_starts_gives_the_observed_span(tmp_path):
    folder = second_output_starts_only(copy_case(tmp_path, "startup"))
    data = folder / "startup_tc_slow.dat"
    data.write_text(data.read_text().replace(" 3.00000000e-05  1.00000000e-05", " 3.00000000e-05  7.70000000e-06"))
    assert post.ctat_startup(folder) == [("tc_settle_us", pytest.approx(20.0))]


# COMMAND LINE

def run_post(name, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "tektrimref.post", name], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    result = run_post("startup", copy_case(tmp_path, "startup"))
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "settle_us = 3.7778", "tc_settle_us = 7.5000", "idd_max_ua = 43.0000", "code_settle_us = 1.0670",
        "tc_code_settle_us = 3.5000", "tc_kick_us = 2.5000"]


def test_command_fails_on_a_fallback_log(tmp_path):
    result = run_post("steps", folder_with(tmp_path, "steps_fallback.log"))
    assert result.returncode != 0
    assert "transient fallback" in result.stderr
    assert result.stdout == ""


# BIAS TREE

def test_tree_compliance_from_a_sweep(tmp_path):
    figures = post.tree_compliance(copy_case(tmp_path, "tree_compliance"))
    assert figures == [("tree_change_pct", pytest.approx(100 * 7e-8 / 9.98e-6))]


def test_tree_compliance_sweep_must_start_at_0_3_volts(tmp_path):
    folder = copy_case(tmp_path, "tree_compliance")
    data = folder / "tree_compliance.dat"
    lines = data.read_text().splitlines()
    data.write_text("\n".join(lines[:1] + lines[2:]) + "\n")
    with pytest.raises(ValueError, match="sweep covers"):
        post.tree_compliance(folder)


def test_tree_compliance_sweep_must_reach_the_supply(tmp_path):
    folder = copy_case(tmp_path, "tree_compliance")
    data = folder / "tree_compliance.dat"
    data.write_text("\n".join(data.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(ValueError, match="sweep covers"):
        post.tree_compliance(folder)


def test_tree_enable_figures(tmp_path):
    figures = dict(post.tree_enable(copy_case(tmp_path, "tree_enable")))
    assert figures["enable_peak_pct"] == pytest.approx(0.5)
    assert figures["enable_settle_us"] == pytest.approx(0.5 * 2 / 3 + 0.5)
    assert figures["off_na"] == pytest.approx(3.5)


def test_tree_enable_needs_its_case_record(tmp_path):
    folder = copy_case(tmp_path, "tree_enable")
    log = folder / "run.log"
    log.write_text(log.read_text().replace("tree_enable_case 11 1E-06 8E-06\n", ""))
    with pytest.raises(ValueError, match="not one"):
        post.tree_enable(folder)


@pytest.mark.parametrize("old, new", [
    ("tree_off_case 11 -3.5e-09\n", ""),
    ("tree_off_case 11 -3.5e-09\n", "tree_off_case 10 -3.5e-09\n"),
    ("tree_off_case 11 -3.5e-09\n", "tree_off_case 11 -3.5e-09\ntree_off_case 11 -3.5e-09\n"),
    ("tree_off_case 11 -3.5e-09\n", "tree_off_case 11\n"),
])
def test_tree_enable_needs_one_operating_point_of_the_disabled_output(tmp_path, old, new):
    folder = copy_case(tmp_path, "tree_enable")
    log = folder / "run.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(ValueError):
        post.tree_enable(folder)


def test_tree_enable_needs_every_output(tmp_path):
    folder = copy_case(tmp_path, "tree_enable")
    data = folder / "tree_enable.dat"
    data.write_text("\n".join(" ".join(line.split()[:12]) for line in data.read_text().splitlines()) + "\n")
    with pytest.raises(ValueError, match="columns"):
        post.tree_enable(folder)


def test_tree_enable_reports_an_unsettled_output_as_the_observed_span(tmp_path):
    folder = copy_case(tmp_path, "tree_enable")
    data = folder / "tree_enable.dat"
    lines = data.read_text().splitlines()
    last = lines[-1].split()
    last[1] = "1.01000000e-05"
    data.write_text("\n".join(lines[:-1] + [" ".join(last)]) + "\n")
    figures = dict(post.tree_enable(folder))
    assert figures["enable_settle_us"] == pytest.approx(14.0)


def test_tree_enable_log_with_a_fallback_fails(tmp_path):
    folder = copy_case(tmp_path, "tree_enable")
    log = folder / "run.log"
    log.write_text("Transient op started\n" + log.read_text())
    with pytest.raises(SpiceError):
        post.tree_enable(folder)


def test_tree_startup_figures(tmp_path):
    figures = dict(post.tree_startup(copy_case(tmp_path, "tree_startup")))
    assert figures["settle_us"] == pytest.approx(7.0)
    assert figures["peak_ratio"] == pytest.approx(1.5)


@pytest.mark.parametrize("old, new", [
    ("tree_startup_case 1E-05 ", "tree_start 1E-05 "),
    ("tree_startup_case 1E-05 1.0E-05 ", "tree_startup_case 1E-05 "),
    ("tree_startup_case 1E-05 1.0E-05 ", "tree_startup_case 1E-05 1.OE-05 "),
    ("tree_startup_case 1E-05 1.0E-05 ", "tree_startup_case 1E-05 0 "),
    ("tektrim_end\n", ""),
])
def test_tree_startup_needs_a_whole_record_and_log(tmp_path, old, new):
    folder = copy_case(tmp_path, "tree_startup")
    log = folder / "run.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises((SpiceError, ValueError)):
        post.tree_startup(folder)


def test_tree_startup_needs_every_output(tmp_path):
    folder = copy_case(tmp_path, "tree_startup")
    data = folder / "tree_startup.dat"
    data.write_text("\n".join(" ".join(line.split()[:12]) for line in data.read_text().splitlines()) + "\n")
    with pytest.raises(ValueError, match="columns"):
        post.tree_startup(folder)


def test_tree_startup_trace_that_ends_at_the_ramp_fails(tmp_path):
    folder = copy_case(tmp_path, "tree_startup")
    data = folder / "tree_startup.dat"
    data.write_text("\n".join(data.read_text().splitlines()[:4]) + "\n")
    with pytest.raises(ValueError, match="before"):
        post.tree_startup(folder)


def test_tree_startup_time_running_backwards_fails(tmp_path):
    folder = copy_case(tmp_path, "tree_startup")
    data = folder / "tree_startup.dat"
    lines = data.read_text().splitlines()
    data.write_text("\n".join(lines[:3] + [lines[4], lines[3]] + lines[5:]) + "\n")
    with pytest.raises(ValueError, match="backwards"):
        post.tree_startup(folder)


def test_tree_output_that_never_settles_gives_the_observed_span(tmp_path):
    folder = copy_case(tmp_path, "tree_startup")
    data = folder / "tree_startup.dat"
    lines = data.read_text().splitlines()
    last = lines[-1].split()
    last[6] = "1.05000000e-05"
    data.write_text("\n".join(lines[:-1] + [" ".join(last)]) + "\n")
    assert dict(post.tree_startup(folder))["settle_us"] == pytest.approx(30.0)


def test_tree_startup_command_prints_figures(tmp_path):
    result = run_post("tree_startup", copy_case(tmp_path, "tree_startup"))
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["settle_us = 7.0000", "peak_ratio = 1.5000"]


# SUPPLY REJECTION

def psrr_case(tmp_path, log="psrr_dc_current 1E-05 2E-05\ntektrim_end\n", points=None):
    """A psrr run: 1 Hz to 10 MHz at ten points a decade, output 1 moving 20 nA/V and output 2 1 uA/V."""
    (tmp_path / "run.log").write_text(log)
    rows = ["frequency out out_tc gate"]
    for k in range(71) if points is None else points:
        rows.append(f"{10 ** (k / 10):.10e} 2e-08 1e-06 1e-03")
    (tmp_path / "psrr.dat").write_text("\n".join(rows) + "\n")
    return tmp_path


def test_psrr_figures_in_percent_a_volt_of_each_output(tmp_path):
    figures = post.psrr(psrr_case(tmp_path))
    assert [name for name, _ in figures] == ["psrr_dc_pct", "psrr_dc_pct", "psrr_1mhz_pct", "psrr_1mhz_pct"]
    assert [value for _, value in figures] == pytest.approx([0.2, 5.0, 0.2, 5.0])


@pytest.mark.parametrize("log", ["tektrim_end\n", "psrr_dc_current 1E-05\ntektrim_end\n",
                                 "psrr_dc_current 1E-05 0\ntektrim_end\n", "psrr_dc_current 1E-05 2E-05\n"])
def test_psrr_needs_both_dc_currents_and_a_whole_log(tmp_path, log):
    with pytest.raises((SpiceError, ValueError)):
        post.psrr(psrr_case(tmp_path, log=log))


def test_psrr_needs_the_1_mhz_point(tmp_path):
    with pytest.raises(ValueError, match="1e\\+06 Hz"):
        post.psrr(psrr_case(tmp_path, points=range(55)))


# POWER-DOWN

PD_WAKE, PD_OFF, PD_FINAL = 30e-6, 70e-6, 10e-6


def pd_case(tmp_path, settles=True, turns_off=True, log=None):
    """A pd run on a 10 ns grid: 50 nA of supply with pd high, every current rising to 10 uA with a 1 us time constant
    after the wake, and both outputs falling with a 0.2 us one after pd rises."""
    time = numpy.arange(0, 80e-6 + 5e-9, 10e-9)
    awake = (time >= PD_WAKE) & (time < PD_OFF)
    rise = numpy.where(awake, 1 - numpy.exp(-(time - PD_WAKE) / 1e-6), 0.0)
    final = PD_FINAL if settles else 0.9 * PD_FINAL
    level = numpy.where(awake, final * rise, 0.0)
    fall = numpy.where(time >= PD_OFF, final * numpy.exp(-(time - PD_OFF) / 0.2e-6), 0.0)
    if not turns_off:
        fall = numpy.where(time >= PD_OFF, 0.5e-6, 0.0)
    supply = numpy.where(awake, 40e-6, 50e-9)
    columns = [time, supply, level + fall, level + fall] + [level + numpy.where(time >= PD_OFF, final, 0.0)] * 12
    names = ["time", "supply", "iout", "iout_tc"] + [f"out{k}" for k in range(12)]
    rows = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in zip(*columns)]
    (tmp_path / "pd.dat").write_text("\n".join(rows) + "\n")
    finals = " ".join(["1E-05"] * 14)
    (tmp_path / "run.log").write_text(log if log is not None else
                                      f"pd_final {finals}\npd_times 3E-05 7E-05\ntektrim_end\n")
    return tmp_path


def test_pd_figures(tmp_path):
    figures = dict(post.pd(pd_case(tmp_path)))
    assert figures["idd_na"] == pytest.approx(50, rel=1e-6)
    assert figures["idd_ua"] == pytest.approx(0.05, rel=1e-6)
    assert figures["wake_us"] == pytest.approx(math.log(100), abs=0.01)
    assert figures["off_us"] == pytest.approx(0.2 * math.log(100), abs=0.01)


def test_pd_output_that_stays_on_gives_the_observed_span(tmp_path, capsys):
    figures = dict(post.pd(pd_case(tmp_path, turns_off=False)))
    assert figures["off_us"] == pytest.approx(10, abs=0.02)
    assert "case off not settled" in capsys.readouterr().out


def test_pd_wake_that_settles_elsewhere_gives_the_observed_span(tmp_path, capsys):
    figures = dict(post.pd(pd_case(tmp_path, settles=False)))
    assert figures["wake_us"] == pytest.approx(40, abs=0.02)
    assert "case wake_0 not settled" in capsys.readouterr().out


@pytest.mark.parametrize("log", [
    "pd_times 3E-05 7E-05\ntektrim_end\n",
    f"pd_final {' '.join(['1E-05'] * 13)}\npd_times 3E-05 7E-05\ntektrim_end\n",
    f"pd_final {' '.join(['1E-05'] * 13 + ['0'])}\npd_times 3E-05 7E-05\ntektrim_end\n",
    f"pd_final {' '.join(['1E-05'] * 14)}\ntektrim_end\n",
    f"pd_final {' '.join(['1E-05'] * 14)}\npd_times 3E-05 7E-05\n",
])
def test_pd_needs_whole_records_and_log(tmp_path, log):
    with pytest.raises((SpiceError, ValueError)):
        post.pd(pd_case(tmp_path, log=log))


def test_pd_wake_figure_of_the_short_bench(tmp_path):
    time = numpy.arange(0, 40e-6 + 5e-9, 10e-9)
    current = numpy.where(time >= 10e-6, 10e-6 * (1 - numpy.exp(-(time - 10e-6) / 1e-6)), 0.0)
    rows = ["time iout_tc idd"] + [f"{t:.8e} {c:.8e} 3e-05" for t, c in zip(time, current)]
    (tmp_path / "pd_wake_15.dat").write_text("\n".join(rows) + "\n")
    (tmp_path / "run.log").write_text("pd_wake_case 15 1E-05 1E-05 1\ntektrim_end\n")
    assert post.pd_wake(tmp_path) == [("wake_us", pytest.approx(math.log(100), abs=0.01))]
