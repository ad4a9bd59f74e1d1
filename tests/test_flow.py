from pathlib import Path

import pytest

from tektrimref import flow

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def edited(name, old, new):
    text = case(name)
    assert old in text
    return text.replace(old, new)


# TIMING REPORT
def test_slacks_of_a_routed_decoder():
    timing = flow.parse_timing(case("timing_good.rpt"))
    assert flow.worst_slack(timing, "setup") == (pytest.approx(6.305091, abs=1e-6), "slow")
    assert flow.worst_slack(timing, "hold") == (pytest.approx(1.418028, abs=1e-6), "fast")
    assert flow.constrained_paths(timing) == 60
    assert sum(timing["electrical"].values()) == 0


def test_negative_slack_keeps_its_sign():
    timing = flow.parse_timing(edited("timing_good.rpt", "slack 6.305091", "slack -0.250000"))
    assert flow.worst_slack(timing, "setup") == (pytest.approx(-0.25, abs=1e-9), "slow")


@pytest.mark.parametrize("slow, fast, worse, corner", [
    ("2.0", "1.5", 1.5, "fast"),
    ("1.5", "2.0", 1.5, "slow"),
])
def test_worse_corner_in_both_orders(slow, fast, worse, corner):
    text = edited("timing_good.rpt", "slow hold paths 60 endpoints 22 slack 2.019462",
                  f"slow hold paths 60 endpoints 22 slack {slow}")
    text = text.replace("fast hold paths 60 endpoints 22 slack 1.418028",
                        f"fast hold paths 60 endpoints 22 slack {fast}")
    timing = flow.parse_timing(text)
    assert flow.worst_slack(timing, "hold") == (worse, corner)


def test_fewest_paths_over_the_checks():
    text = edited("timing_good.rpt", "fast setup paths 60", "fast setup paths 58")
    assert flow.constrained_paths(flow.parse_timing(text)) == 58


def test_electrical_violations_are_counted():
    text = edited("timing_good.rpt", "max_capacitance violations 0", "max_capacitance violations 3")
    assert flow.parse_timing(text)["electrical"] == {"max_slew": 0, "max_capacitance": 3, "max_fanout": 0}


def test_unclocked_decoder_fails():
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.parse_timing(case("timing_no_clock.rpt"))


# The second case is the grown decoder with only the first output's nine pins reached.
@pytest.mark.parametrize("paths, endpoints", [(58, 21), (26, 9)])
def test_untimed_output_fails(paths, endpoints):
    text = edited("timing_good.rpt", "slow setup paths 60 endpoints 22",
                  f"slow setup paths {paths} endpoints {endpoints}")
    with pytest.raises(flow.FlowError, match=f"{endpoints} of 22 outputs"):
        flow.parse_timing(text)


@pytest.mark.parametrize("text", [
    case("timing_truncated.rpt"),
    "",
    edited("timing_good.rpt", "slack 1.418028", "slack nan"),
    edited("timing_good.rpt", "slack 1.418028", "slack inf"),
    edited("timing_good.rpt", "slack 1.418028", "slack 1.418O28"),
    edited("timing_good.rpt", "max_fanout violations 0\n", ""),
    edited("timing_good.rpt", "fast hold", "fast setup"),
    case("timing_good.rpt") + "Error: report_checks failed\n",
])
def test_bad_timing_reports_fail(text):
    with pytest.raises((flow.FlowError, ValueError)):
        flow.parse_timing(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "timing.rpt")


# ROUTE
def test_clean_route():
    log = case("route_clean.log")
    assert flow.route_violations(case("route_drc_clean.rpt"), log) == 0
    assert flow.antenna_violations(log) == 0


def test_first_routing_pass_has_five_violations():
    assert flow.route_violations(case("route_drc_first_pass.rpt"), case("route_first_pass.log")) == 5


def test_last_antenna_check_counts():
    log = case("route_clean.log")
    last = log.rindex("Found 0 net violations.")
    log = log[:last] + "Found 3 net violations." + log[last + len("Found 0 net violations."):]
    assert flow.antenna_violations(log) == 3


@pytest.mark.parametrize("report, log", [
    ("route_drc_clean.rpt", "route_first_pass.log"),
    ("route_drc_first_pass.rpt", "route_clean.log"),
])
def test_report_and_log_that_disagree_fail(report, log):
    with pytest.raises(flow.FlowError, match="ends with"):
        flow.route_violations(case(report), case(log))


def test_garbled_drc_report_fails():
    report = case("route_drc_first_pass.rpt").replace("violation type:", "violation:")
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, case("route_first_pass.log"))


def test_route_log_without_counts_fails():
    log = case("route_clean.log")
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations("", log.replace("Number of violations", "violations"))
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.antenna_violations(log.replace("ANT-0002", "ANT"))
