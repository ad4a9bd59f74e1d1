from pathlib import Path

import numpy as np
import pytest

from tektrimref import tc_yield

GOOD = {"tc_slope_c0_ppm": 210.0, "tc_slope_c15_ppm": -440.0, "tc_level_pct": 0.3, "tc_drift_pct": 0.8,
        "tc_total_pct": -1.0}


def write_run(folder, name, values):
    run = Path(folder) / "spec" / "tc_trim" / name
    run.mkdir(parents=True)
    (run / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in values.items()))


def write_corner(folder, corner, changed=None):
    for sample in range(1, tc_yield.SAMPLES + 1):
        write_run(folder, f"{corner}_sample_{sample}", dict(GOOD, **(changed or {}).get(sample, {})))


def test_every_target_met():
    result = tc_yield.summary([GOOD] * 4)
    assert result["all"] == 100
    assert result["tc_drift_pct"] == (100, 0.8)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_each_figure_in_both_orders(order):
    values = [dict(GOOD, tc_drift_pct=-1.5, tc_slope_c0_ppm=90.0), dict(GOOD, tc_drift_pct=1.3, tc_slope_c15_ppm=-250.0)]
    result = tc_yield.summary(values[::order])
    assert result["tc_drift_pct"] == (0, -1.5)
    assert result["tc_slope_c0_ppm"] == (50, 90.0)
    assert result["tc_slope_c15_ppm"] == (50, -250.0)
    assert result["all"] == 0


def test_targets_judge_each_value_of_an_array():
    assert list(tc_yield.within("tc_drift_pct", np.array([1.19, -1.21, 0.0]))) == [True, False, True]
    assert list(tc_yield.within("tc_slope_c15_ppm", np.array([-301.0, -299.0]))) == [True, False]
    assert tc_yield.within("tc_slope_c0_ppm", 100.0)


def test_samples_of_a_corner_in_order(tmp_path):
    write_corner(tmp_path, "slow", {3: {"tc_level_pct": 5.0}})
    values = tc_yield.samples(tmp_path, "slow")
    assert len(values) == tc_yield.SAMPLES
    assert values[2]["tc_level_pct"] == 5.0
    assert tc_yield.summary(values)["tc_level_pct"] == (97.5, 5.0)


def test_missing_sample_fails(tmp_path):
    write_corner(tmp_path, "typ")
    (tmp_path / "spec" / "tc_trim" / "typ_sample_7" / "command.log").unlink()
    with pytest.raises(OSError):
        tc_yield.samples(tmp_path, "typ")


def test_sample_that_did_not_run_fails(tmp_path):
    write_run(tmp_path, "fast_sample_1", GOOD)
    with pytest.raises(ValueError, match="did not run"):
        tc_yield.samples(tmp_path, "fast")


def test_log_without_a_figure_fails(tmp_path):
    values = dict(GOOD)
    del values["tc_total_pct"]
    write_run(tmp_path, "typ_sample_1", values)
    with pytest.raises(ValueError, match="tc_total_pct"):
        tc_yield.figures(tmp_path / "spec" / "tc_trim" / "typ_sample_1" / "command.log")


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "typ_sample_1", dict(GOOD, tc_drift_pct="nan"))
    with pytest.raises(ValueError):
        tc_yield.figures(tmp_path / "spec" / "tc_trim" / "typ_sample_1" / "command.log")
