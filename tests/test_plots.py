import pytest

from tektrimref.plots import folders


def test_a_bench_is_found_under_either_configuration(tmp_path):
    specification, targets = tmp_path / "tektrimref", tmp_path / "tektrimref_targets"
    (specification / "steps" / "typ_sample_1").mkdir(parents=True)
    (targets / "tc_trim" / "typ").mkdir(parents=True)
    (targets / "tc_trim" / "slow").mkdir()
    assert [path.name for path in folders("steps", (specification, targets))] == ["typ_sample_1"]
    assert [path.name for path in folders("tc_trim", (specification, targets))] == ["slow", "typ"]
    assert [path.name for path in folders("tc_trim", targets)] == ["slow", "typ"]


def test_a_bench_with_no_runs_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no psrr runs"):
        folders("psrr", (tmp_path / "tektrimref", tmp_path / "tektrimref_targets"))
