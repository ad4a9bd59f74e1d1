import math

import numpy
import pytest

from tektrimref.figures import (agree_pct, change_pct, code_settle_us, edge_figures, finite, settle_us,
                                step_pct, sweep_change_pct, worst)

LOW, HIGH = 7.9e-6, 13.6e-6


def test_worst_keeps_sign_in_both_orders():
    assert worst([1.5, -3.0, 2.0]) == -3.0
    assert worst([2.0, -3.0, 1.5][::-1]) == -3.0
    assert worst([3.0, -1.0]) == 3.0
    assert worst([-1.0, 3.0]) == 3.0


def test_worst_against_a_target():
    assert worst([9.8, 10.3], target=10) == 10.3
    assert worst([10.3, 9.8], target=10) == 10.3
    assert worst([9.6, 10.3], target=10) == 9.6


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([])


def test_ideal_array_steps_are_1_5625_percent():
    currents = [10.4e-6 * (1 + k / 64) for k in range(-16, 16)]
    steps = step_pct(currents)
    assert len(steps) == 31
    assert steps == pytest.approx([1.5625] * 31, abs=1e-9)


def test_steps_are_referred_to_code_zero():
    currents = [10.4e-6 * (1 + k / 64) for k in range(-16, 16)]
    currents[17] = currents[16] + 0.3e-6  # a wide step above code 0
    steps = step_pct(currents)
    assert steps[16] == pytest.approx(100 * 0.3 / 10.4)
    assert steps[15] == pytest.approx(1.5625)


def test_steps_need_32_codes():
    with pytest.raises(ValueError):
        step_pct([1e-5] * 31)


def test_falling_current_gives_positive_change():
    assert change_pct([10e-6, 9.9e-6, 9.8e-6]) == pytest.approx(2.0)
    assert change_pct([9.8e-6, 9.9e-6, 10e-6]) == pytest.approx(100 * 0.2 / 9.8)


def test_negative_model_error_gives_positive_agreement():
    transistors = [10e-6, 10.2e-6, 10.4e-6]
    model = [10e-6, 10.2e-6 - 0.03e-6, 10.4e-6 + 0.01e-6]
    assert agree_pct(model, transistors) == pytest.approx(0.3)
    assert agree_pct(transistors, model) == pytest.approx(0.3)


def test_agreement_needs_matching_lists():
    with pytest.raises(ValueError):
        agree_pct([1e-5], [1e-5, 1e-5])


def ramp_trace(start, tau, final=10e-6, stop=60e-6, step=10e-9):
    time = numpy.arange(0, stop, step)
    current = numpy.where(time > start, final * (1 - numpy.exp(-(time - start) / tau)), 0.0)
    return time, current


def test_settling_after_the_ramp_is_counted_from_its_end():
    ramp_end, tau = 10e-6, 2e-6
    time, current = ramp_trace(ramp_end, tau)
    expected = 1e6 * tau * math.log(100)  # 9.21 us
    assert settle_us(time, current, ramp_end, 10e-6, LOW, HIGH) == pytest.approx(expected, rel=1e-3)


def test_settling_before_the_ramp_ends_is_zero():
    time, current = ramp_trace(1e-6, 1e-6)
    assert settle_us(time, current, 10e-6, 10e-6, LOW, HIGH) == 0.0


def test_trace_that_never_starts_fails():
    time = numpy.linspace(0, 60e-6, 601)
    current = numpy.full_like(time, 1e-9)
    with pytest.raises(ValueError):
        settle_us(time, current, 10e-6, 10e-6, LOW, HIGH)


def test_trace_still_moving_at_its_end_fails():
    time, current = ramp_trace(10e-6, 20e-6)
    with pytest.raises(ValueError):
        settle_us(time, current, 10e-6, 10e-6, LOW, HIGH)


def test_dc_value_outside_the_window_fails():
    time, current = ramp_trace(10e-6, 1e-6, final=14e-6)
    with pytest.raises(ValueError):
        settle_us(time, current, 10e-6, 14e-6, LOW, HIGH)


def test_code_change_settling_up_and_down():
    time = numpy.arange(0, 30e-6, 5e-9)
    change, tau = 5e-6, 1e-6
    for before, after in ((10e-6, 10.15625e-6), (10.15625e-6, 10e-6)):
        current = numpy.where(time < change, before,
                              after + (before - after) * numpy.exp(-(time - change) / tau))
        # 1% of 10 uA is below the 0.156 uA jump, so the band is entered after tau ln(jump / band)
        expected = 1e6 * tau * math.log(abs(after - before) / (0.01 * after))
        assert code_settle_us(time, current, change, after) == pytest.approx(expected, rel=1e-3)


def test_code_change_that_never_settles_fails():
    time = numpy.arange(0, 30e-6, 5e-9)
    current = numpy.where(time < 5e-6, 10e-6, 10.4e-6)
    with pytest.raises(ValueError):
        code_settle_us(time, current, 5e-6, 10.15625e-6)


def test_garbled_numbers_fail():
    assert finite("1.04E-05") == 1.04e-5
    for text in ("1.04E-0S", "nan", "inf", "", None):
        with pytest.raises(ValueError):
            finite(text)


# BIAS TREE

def test_sweep_change_takes_the_smaller_of_first_and_middle():
    assert sweep_change_pct([10.0, 9.0, 9.5]) == pytest.approx(100 / 9.0)
    assert sweep_change_pct([9.0, 10.0, 9.5]) == pytest.approx(100 / 9.0)


def test_sweep_change_needs_two_points():
    with pytest.raises(ValueError):
        sweep_change_pct([1.0])


def edge_case():
    time = numpy.array([0, 1, 2, 3, 4, 5, 6, 7, 8]) * 1e-6
    currents = numpy.full((len(time), 3), 10e-6)
    currents[2:5, 2] = 1e-9
    currents[2, 0] = 10.2e-6
    currents[5, 1] = 9.9e-6
    return time, currents


def test_edge_figures_of_a_clean_trace():
    time, currents = edge_case()
    peak, settle = edge_figures(time, currents, 2, [1.5e-6, 4.5e-6])
    assert peak == pytest.approx(2.0)
    assert settle == pytest.approx(0.5 + 0.95)


def test_edge_figures_ignore_the_switched_output():
    time, currents = edge_case()
    currents[:, 0] = 10e-6
    currents[5, 1] = 10e-6
    assert edge_figures(time, currents, 2, [1.5e-6, 4.5e-6]) == (0, 0)


def test_edge_figures_need_edges_inside_the_trace():
    time, currents = edge_case()
    with pytest.raises(ValueError):
        edge_figures(time, currents, 2, [1.5e-6, 9e-6])
    with pytest.raises(ValueError):
        edge_figures(time, currents, 3, [1.5e-6, 4.5e-6])
