import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from tektrimref import model
from tektrimref.model import ModelError, Parameters, SecondOutput
from tektrimref.model_bench import (check_resistor_noise, density_at, instances, mos_groups, sink_position,
                                   spread_sigmas, spreads_covariance)

CASES = Path(__file__).resolve().parent / "cases" / "model"


def normal_cdf(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))

IDEAL = Parameters(i0=10.4e-6, a1=0.0, a2=0.0, s=0.0, source=(1, 2, 4, 8), sink=(1, 2, 4, 8, 1),
                   source_tc=0.0, sink_tc=0.0, source_leak=0.0, source_leak_rate=0.05,
                   sink_leak=0.0, sink_leak_rate=0.05)


def ideal(**changes):
    return dataclasses.replace(IDEAL, **changes)


# a unit on vbc equal to one on vbp at 27 C, falling 2,500 ppm/K against it
CTAT = SecondOutput(ratio=1.0, b1=-2.5e-3, b2=0.0, s=0.0, tc=(1, 2, 4, 8))


def ctat(**changes):
    return dataclasses.replace(CTAT, **changes)


def at_code_0(table):
    return table[..., -model.code.LOWEST]


def both_samples(parameters, second, count=4, seed=5):
    """Output 2's sampled parameters and terms, every sigma zero unless set."""
    first, own = model.draw_both(parameters, second, count, seed)
    return model.sampled_second(parameters, second, own)


# CODES

@pytest.mark.parametrize("k, ratio", [(-16, 0.75), (15, 1.234375), (-1, 0.984375), (0, 1.0)])
def test_ideal_weights_give_the_code_law(k, ratio):
    assert model.current(IDEAL, k) == pytest.approx(10.4e-6 * ratio, rel=1e-12)


def test_switches_follow_the_decoder():
    assert [list(part) for part in model.switches(-1)] == [[0, 0, 0, 0], [0, 0, 0, 0, 1]]
    assert [list(part) for part in model.switches(-16)] == [[0, 0, 0, 0], [1, 1, 1, 1, 1]]
    assert [list(part) for part in model.switches(5)] == [[1, 0, 1, 0], [0, 0, 0, 0, 0]]


def test_code_outside_the_range_fails():
    with pytest.raises(ValueError):
        model.current(IDEAL, 16)


# IBASE TERMS

def test_i0_is_the_code_zero_current():
    assert model.current(ideal(i0=9.1e-6), 0) == pytest.approx(9.1e-6, rel=1e-12)


def test_a1_is_linear_in_temperature():
    parameters = ideal(a1=1e-3)
    assert model.current(parameters, 0, 127) == pytest.approx(1.1 * 10.4e-6, rel=1e-12)
    assert model.current(parameters, 0, -73) == pytest.approx(0.9 * 10.4e-6, rel=1e-12)


def test_a2_is_even_in_temperature():
    parameters = ideal(a2=1e-5)
    assert model.current(parameters, 0, 127) == pytest.approx(1.1 * 10.4e-6, rel=1e-12)
    assert model.current(parameters, 0, -73) == pytest.approx(1.1 * 10.4e-6, rel=1e-12)


def test_s_is_linear_in_supply():
    parameters = ideal(s=0.05)
    assert model.current(parameters, 0, 27, 1.32) == pytest.approx(1.006 * 10.4e-6, rel=1e-12)
    assert model.current(parameters, 0, 27, 1.08) == pytest.approx(0.994 * 10.4e-6, rel=1e-12)


# WEIGHT TERMS

def test_each_source_weight_moves_its_own_codes():
    parameters = ideal(source=(1, 2, 4, 8.8))
    assert model.current(parameters, 8) == pytest.approx(10.4e-6 * (1 + 8.8 / 64), rel=1e-12)
    assert model.current(parameters, 7) == pytest.approx(10.4e-6 * (1 + 7 / 64), rel=1e-12)


def test_extra_sink_unit_weight_is_in_every_negative_code():
    parameters = ideal(sink=(1, 2, 4, 8, 1.5))
    assert model.current(parameters, -1) == pytest.approx(10.4e-6 * (1 - 1.5 / 64), rel=1e-12)
    assert model.current(parameters, -2) == pytest.approx(10.4e-6 * (1 - 2.5 / 64), rel=1e-12)
    assert model.current(parameters, 1) == pytest.approx(10.4e-6 * (1 + 1 / 64), rel=1e-12)


def test_source_temperature_term_scales_the_positive_steps():
    parameters = ideal(source_tc=1e-3)
    assert model.current(parameters, 8, 127) == pytest.approx(10.4e-6 * (1 + 8 * 1.1 / 64), rel=1e-12)
    assert model.current(parameters, -8, 127) == pytest.approx(10.4e-6 * (1 - 8 / 64), rel=1e-12)


def test_sink_temperature_term_scales_the_negative_steps():
    parameters = ideal(sink_tc=-1e-3)
    assert model.current(parameters, -16, 127) == pytest.approx(10.4e-6 * (1 - 16 * 0.9 / 64), rel=1e-12)
    assert model.current(parameters, -16, -73) == pytest.approx(10.4e-6 * (1 - 16 * 1.1 / 64), rel=1e-12)


def test_transfer_scales_every_step():
    parameters = ideal(transfer=0.99)
    assert model.current(parameters, 15) == pytest.approx(10.4e-6 * (1 + 0.99 * 15 / 64), rel=1e-12)
    assert model.current(parameters, -16) == pytest.approx(10.4e-6 * (1 - 0.99 * 16 / 64), rel=1e-12)


def test_sink_compression_grows_with_the_units_on():
    parameters = ideal(sink_compression=0.01)
    # at -16 the 16 units on compress bit 8 by ln 2, bit 4 by ln 4, bit 2 by ln 8, bit 1 and the extra unit by ln 16
    loss = 0.01 * (8 * math.log(2) + 4 * math.log(4) + 2 * math.log(8) + 2 * math.log(16))
    assert model.current(parameters, -16) == pytest.approx(10.4e-6 * (1 - (16 - loss) / 64), rel=1e-12)
    assert model.current(parameters, -1) == pytest.approx(10.4e-6 * (1 - 1 / 64), rel=1e-12)
    assert model.current(parameters, -2) == pytest.approx(10.4e-6 * (1 - (2 - 0.02 * math.log(2)) / 64),
                                                         rel=1e-12)


# LEAKAGE TERM

def test_source_leakage_counts_the_off_source_units():
    parameters = ideal(source_leak=1e-9)
    assert model.current(parameters, 0) == pytest.approx(10.4e-6 + 15e-9, rel=1e-12)
    assert model.current(parameters, 15) == pytest.approx(10.4e-6 * 1.234375, rel=1e-12)
    assert model.current(parameters, 5) == pytest.approx(10.4e-6 * (1 + 5 / 64) + 10e-9, rel=1e-12)


def test_sink_leakage_takes_current_away():
    parameters = ideal(sink_leak=2e-9)
    assert model.current(parameters, 0) == pytest.approx(10.4e-6 - 32e-9, rel=1e-12)
    assert model.current(parameters, -16) == pytest.approx(10.4e-6 * 0.75, rel=1e-12)


def test_leakage_rate_doubles_it_in_ln2_over_rate():
    parameters = ideal(source_leak=1e-9, source_leak_rate=0.05)
    hot = 27 + math.log(2) / 0.05
    assert model.current(parameters, 0, hot) == pytest.approx(10.4e-6 + 30e-9, rel=1e-12)
    assert model.current(parameters, 0, 27 - math.log(2) / 0.05) == pytest.approx(10.4e-6 + 7.5e-9, rel=1e-12)


# SECOND OUTPUT TERMS

@pytest.mark.parametrize("temperature, supply", [(27, 1.2), (-40, 1.08), (125, 1.32)])
def test_second_output_at_tc_code_0_is_output_1(temperature, supply):
    parameters = ideal(a1=160e-6, s=0.03, sink=(1.01, 2.02, 4.03, 8.05, 1.01))
    assert model.second_currents(parameters, ctat(ratio=1.3), 0, temperature, supply) == pytest.approx(
        model.currents(parameters, temperature, supply), rel=1e-12)


def test_tc_bits_in_bit_order():
    assert model.tc_bits(1).tolist() == [1, 0, 0, 0]
    assert model.tc_bits(8).tolist() == [0, 0, 0, 1]
    assert model.tc_bits(np.array([5, 10])).tolist() == [[1, 0, 1, 0], [0, 1, 0, 1]]


@pytest.mark.parametrize("value", [16, -1, 2.5])
def test_tc_code_outside_its_range_fails(value):
    with pytest.raises(ValueError):
        model.second_currents(IDEAL, CTAT, value)


def test_tc_groups_move_their_units_to_vbc():
    # a unit on vbc at three quarters of one on vbp: TC code 5 (groups 1 and 4) loses 5/4 units
    second = ctat(ratio=0.75)
    assert at_code_0(model.second_currents(IDEAL, second, 5)) == pytest.approx(
        10.4e-6 * (1 - 1.25 / 64), rel=1e-12)
    assert at_code_0(model.second_currents(IDEAL, second, 8)) == pytest.approx(10.4e-6 * (1 - 2 / 64), rel=1e-12)
    assert at_code_0(model.second_currents(IDEAL, ctat(ratio=1.25), 8)) == pytest.approx(
        10.4e-6 * (1 + 2 / 64), rel=1e-12)


def test_each_tc_weight_moves_its_own_codes():
    second = ctat(ratio=0.75, tc=(1, 2, 4, 8.8))
    assert at_code_0(model.second_currents(IDEAL, second, 8)) == pytest.approx(
        10.4e-6 * (1 - 2.2 / 64), rel=1e-12)
    assert at_code_0(model.second_currents(IDEAL, second, 7)) == pytest.approx(
        10.4e-6 * (1 - 1.75 / 64), rel=1e-12)


def test_tc_step_adds_to_the_array_step():
    # code +8 and TC code 15 at 125 C, where a unit on vbc carries 1 - 0.245 of one on vbp
    current = model.second_currents(IDEAL, CTAT, 15, 125)[8 - model.code.LOWEST]
    assert current == pytest.approx(10.4e-6 * (1 + 8 / 64 - 15 * 0.245 / 64), rel=1e-12)


def test_unit_ratio_terms():
    assert model.unit_ratio(ctat(ratio=1.02), 127) == pytest.approx(1.02 * 0.75, rel=1e-12)
    assert model.unit_ratio(ctat(b1=0.0, b2=1e-5), -73) == pytest.approx(1.1, rel=1e-12)
    assert model.unit_ratio(ctat(b1=0.0, b2=1e-5), 127) == pytest.approx(1.1, rel=1e-12)
    assert model.unit_ratio(ctat(b1=0.0, s=-0.05), 27, 1.32) == pytest.approx(0.994, rel=1e-12)
    assert model.unit_ratio(ctat(b1=0.0, s=-0.05), 27, 1.08) == pytest.approx(1.006, rel=1e-12)


@pytest.mark.parametrize("changes", [dict(ratio=math.nan), dict(tc=(1, 2, 4)), dict(ratio=-1.0),
                                     dict(b1=math.inf)])
def test_broken_second_output_terms_fail(changes):
    with pytest.raises(ModelError):
        ctat(**changes)


# FITS

def test_ibase_fit_recovers_every_term():
    truth = dict(i0=10.2e-6, a1=160e-6, a2=0.7e-6, s=0.031)
    parameters = ideal(**truth)
    temperatures, supplies = (-40, 27, 125), (1.08, 1.2, 1.32)
    fitted = model.fit_ibase(temperatures, [model.ibase(parameters, t) for t in temperatures],
                             supplies, [model.ibase(parameters, 27, v) for v in supplies])
    assert fitted == pytest.approx(tuple(truth.values()), rel=1e-9)


@pytest.mark.parametrize("temperatures", [(-40, 27), (27, 27, 125)])
def test_ibase_fit_needs_three_distinct_temperatures(temperatures):
    with pytest.raises(ModelError):
        model.fit_ibase(temperatures, [1e-5] * len(temperatures), (1.08, 1.32), (1e-5, 1e-5))


def test_ibase_fit_fails_on_a_missing_value():
    with pytest.raises(ModelError):
        model.fit_ibase((-40, 27, 125), [1e-5, math.nan, 1e-5], (1.08, 1.32), (1e-5, 1e-5))
    with pytest.raises(ModelError):
        model.fit_ibase((-40, 27, 125), [1e-5, 1e-5], (1.08, 1.32), (1e-5, 1e-5))


def test_bit_weights_add_back_their_own_leakage():
    units = model.SOURCE_UNITS
    off = 15e-12
    on = [1.01e-6 * n + (15 - n) * 1e-12 for n in units]
    weights = model.bit_weights(on, off, 64e-6, units)
    assert weights == pytest.approx([1.01 * n for n in units], rel=1e-9)


def test_bit_weights_fail_on_a_garbled_block_run():
    with pytest.raises(ModelError):
        model.bit_weights([1e-6, 2e-6, math.nan, 8e-6], 0.0, 64e-6, model.SOURCE_UNITS)
    with pytest.raises(ModelError):
        model.bit_weights([1e-6, 2e-6, 4e-6], 0.0, 64e-6, model.SOURCE_UNITS)
    with pytest.raises(ModelError):
        model.bit_weights([1e-6, 2e-6, 4e-6, 8e-6], 0.0, -64e-6, model.SOURCE_UNITS)


def test_weight_fit_recovers_the_temperature_term():
    at_reference = np.array([1.01, 2.02, 4.03, 8.05, 1.01])
    temperatures = (-40, 27, 125)
    runs = [at_reference * (1 - 2e-5 * (t - 27)) for t in temperatures]
    weights, tc = model.fit_weights(temperatures, runs)
    assert weights == pytest.approx(tuple(at_reference), rel=1e-12)
    assert tc == pytest.approx(-2e-5, rel=1e-9)


def test_weight_fit_keeps_a_dead_bit():
    at_reference = np.array([2.0, 2.0, 4.0, 8.0, 0.0])
    runs = [at_reference * (1 + 1e-4 * (t - 27)) for t in (-40, 27, 125)]
    weights, tc = model.fit_weights((-40, 27, 125), runs)
    assert weights[-1] == 0 and tc == pytest.approx(1e-4, rel=1e-9)


def test_weight_fit_needs_a_run_at_27_c():
    with pytest.raises(ModelError):
        model.fit_weights((-40, 125), [[1, 2, 4, 8], [1, 2, 4, 8]])


def test_leakage_fit_recovers_an_exponential():
    temperatures = np.array([-40, 27, 125])
    leak, rate = model.fit_leakage(temperatures, 3e-12 * np.exp(0.06 * (temperatures - 27)))
    assert leak == pytest.approx(3e-12, rel=1e-4)
    assert rate == pytest.approx(0.06, rel=1e-4)


def test_leakage_fit_is_held_by_the_hot_points_when_cold_is_below_resolution():
    leak, rate = model.fit_leakage((-40, 27, 125), [-1e-15, 3e-12, 3e-12 * math.exp(0.06 * 98)])
    assert leak == pytest.approx(3e-12, rel=0.01)
    assert rate == pytest.approx(0.06, rel=0.01)


@pytest.mark.parametrize("values", [[1e-15, 3e-12, 0.0], [1e-15, math.nan, 1e-9], [1e-15, 1e-9]])
def test_leakage_fit_fails_when_undetermined(values):
    with pytest.raises(ModelError):
        model.fit_leakage((-40, 27, 125), values)


def test_compression_fit_recovers_the_loss_per_e_fold():
    alone = np.array([1.01, 2.02, 4.04, 8.08, 1.01])
    all_on = float(np.sum(alone * (1 - 0.003 * np.log(16 / model.SINK_UNITS))))
    assert model.fit_compression(alone, all_on, model.SINK_UNITS) == pytest.approx(0.003, rel=1e-9)
    with pytest.raises(ModelError):
        model.fit_compression(alone, math.nan, model.SINK_UNITS)


def test_unit_ratio_fit_recovers_every_term():
    truth = dict(ratio=1.012, b1=-2.3e-3, b2=-3.5e-6, s=-0.015)
    second = ctat(**truth)
    temperatures, supplies = (-40, 27, 125), (1.08, 1.2, 1.32)
    fitted = model.fit_unit_ratio(temperatures, [model.unit_ratio(second, t) for t in temperatures],
                                  supplies, [model.unit_ratio(second, 27, v) for v in supplies])
    assert fitted == pytest.approx(tuple(truth.values()), rel=1e-9)


def test_unit_ratio_fit_fails_on_a_missing_value():
    with pytest.raises(ModelError):
        model.fit_unit_ratio((-40, 27, 125), [1.15, math.nan, 0.75], (1.08, 1.32), (1.0, 1.0))
    with pytest.raises(ModelError):
        model.fit_unit_ratio((-40, 125), [1.15, 0.75], (1.08, 1.32), (1.0, 1.0))


def test_tc_steps_in_units_of_the_main_device():
    # the main device at 64 uA, so a unit is 1 uA; group 8 on vbc at 0.75 takes 2 uA off
    steps = model.tc_steps(64e-6, [64e-6 - 0.25e-6, 64e-6 - 0.5e-6, 64e-6 - 1e-6, 64e-6 - 2e-6], 64e-6)
    assert steps == pytest.approx([-0.25, -0.5, -1.0, -2.0], rel=1e-9)


def test_tc_steps_fail_on_a_garbled_block_run():
    with pytest.raises(ModelError):
        model.tc_steps(64e-6, [64e-6, 64e-6, math.nan, 64e-6], 64e-6)
    with pytest.raises(ModelError):
        model.tc_steps(64e-6, [64e-6, 64e-6, 64e-6], 64e-6)
    with pytest.raises(ModelError):
        model.tc_steps(64e-6, [64e-6] * 4, 0.0)


def test_tc_weight_fit_recovers_the_groups():
    ratios = np.array([1.15, 1.01, 0.75])
    weights = np.array([0.998, 1.996, 3.99, 8.4])
    assert model.fit_tc_weights(ratios, np.outer(ratios - 1, weights)) == pytest.approx(tuple(weights), rel=1e-12)


def test_tc_weight_fit_is_held_by_the_ends_of_the_range():
    # a step of 0.002 units left over at 27 C, where the ratio is 1, does not move the weights
    ratios = np.array([1.15, 1.0, 0.75])
    steps = np.outer(ratios - 1, [1, 2, 4, 8])
    steps[1] += 0.002
    assert model.fit_tc_weights(ratios, steps) == pytest.approx((1, 2, 4, 8), rel=1e-12)


@pytest.mark.parametrize("ratios, steps", [
    ([1.0, 1.0, 1.0], np.zeros((3, 4))),
    ([1.15, 1.01, 0.75], np.zeros((3, 3))),
    ([1.15, math.nan, 0.75], np.zeros((3, 4))),
    ([1.15, 1.01], np.zeros((3, 4))),
])
def test_tc_weight_fit_fails_when_undetermined(ratios, steps):
    with pytest.raises(ModelError):
        model.fit_tc_weights(ratios, steps)


def test_transfer_fit_from_two_injections():
    assert model.fit_transfer(1.5e-6, 1.4976e-6, -1.4976e-6) == pytest.approx(0.9984, rel=1e-9)
    with pytest.raises(ModelError):
        model.fit_transfer(1.5e-6, 1.4976e-6, 1.4976e-6)


# MISMATCH TERMS

def test_kit_sigmas_of_a_pmos_unit():
    sigmas = model.PMOS.sigmas(0.8e-6, 6e-6)
    assert sigmas == pytest.approx([2.2e-3 / math.sqrt(4.8), 0.0033 / math.sqrt(4.8), 4e-9, 2e-9], rel=1e-12)


def test_kit_sigmas_scale_with_m_except_dw_and_dl():
    sigmas = model.NMOS.sigmas(16e-6, 2e-6, multiplier=8)
    assert sigmas == pytest.approx([3.9e-3 / 16, 0.005 / 16, 4e-9, 2e-9], rel=1e-12)


@pytest.mark.parametrize("sensitivity, sigmas, expected", [
    ([-10.0, 0, 0, 0], [1e-3, 0, 0, 0], 0.01),              # threshold: gm/ID 10 against 1 mV
    ([0, 1.0, 0, 0], [0, 0.005, 0, 0], 0.005),              # current factor
    ([0, 0, 1.25e6, 0], [0, 0, 4e-9, 0], 0.005),            # dW on a 0.8 um device
    ([0, 0, 0, -1 / 6e-6], [0, 0, 0, 2e-9], 2e-9 / 6e-6),   # dL on a 6 um device
])
def test_each_mismatch_term_alone(sensitivity, sigmas, expected):
    assert model.instance_sigma(sensitivity, sigmas) == pytest.approx(expected, rel=1e-12)


def test_mismatch_terms_add_in_quadrature():
    sigma = model.instance_sigma([-10.0, 1.0, 1.25e6, -1 / 6e-6], [1e-3, 0.005, 4e-9, 2e-9])
    assert sigma == pytest.approx(math.sqrt(0.01 ** 2 + 2 * 0.005 ** 2 + (2e-9 / 6e-6) ** 2), rel=1e-12)


def test_a_group_of_four_averages_its_draws():
    # the group moved together responds four times as much as one instance
    one = model.instance_sigma([-2.5, 0, 0, 0], [1e-3, 0, 0, 0])
    assert model.group_sigma([-10.0, 0, 0, 0], [1e-3, 0, 0, 0], 4) == pytest.approx(2 * one, rel=1e-12)


def test_mismatch_needs_four_finite_terms():
    with pytest.raises(ModelError):
        model.instance_sigma([1.0, 2.0, 3.0], [1e-3, 1e-3, 1e-3])
    with pytest.raises(ModelError):
        model.instance_sigma([math.nan, 0, 0, 0], [1e-3, 0, 0, 0])


# MISMATCH OVER TEMPERATURE
# a core whose error falls as 1/T: 1.29, 1 and 0.75 of its 27 C value at -40, 27 and 125 C, plus a term of
# its own at the ends

CORE_TERMS = np.array([[0.0142, 0.011, 0.0083], [0.001, 0.0, 0.0015]])


def covariance(terms):
    return model.spread_covariance(terms)


def test_group_terms_add_up_to_the_group_sigma():
    sensitivity, sigmas = [-10.0, 1.0, 1.25e6, -1 / 6e-6], [1e-3, 0.005, 4e-9, 2e-9]
    terms = model.group_terms(sensitivity, sigmas, 4)
    assert np.linalg.norm(terms) == pytest.approx(model.group_sigma(sensitivity, sigmas, 4), rel=1e-12)
    assert terms[0] == pytest.approx(-10.0 * 1e-3 / 2, rel=1e-12)


def test_covariance_of_independent_terms():
    result = np.array(covariance(CORE_TERMS))
    assert result == pytest.approx(CORE_TERMS.T @ CORE_TERMS, rel=1e-12)
    assert result[1, 1] == pytest.approx(0.011 ** 2, rel=1e-12)
    assert covariance([[0.01, 0.01, 0.01]]) == pytest.approx(np.full((3, 3), 1e-4), rel=1e-12)


def test_groups_add_up_over_temperature_each_drawn_once():
    # two groups of four terms (rows) at the three fit temperatures (columns), as group_spreads gives them
    first = np.array([[0.01, 0.008, 0.006], [0.001, 0.001, 0.001], [0.0, 0.0, 0.0], [0.0, 0.0, 0.002]])
    second = np.array([[0.002, 0.003, 0.005], [0.0, 0.0, 0.0], [0.0005, 0.0, -0.0005], [0.0, 0.0, 0.0]])
    spreads = [("xm1", 1, first), ("xpa_0", 8, second)]
    result = np.array(spreads_covariance(spreads))
    assert result == pytest.approx(first.T @ first + second.T @ second, rel=1e-12)
    # a group whose terms fall in step over temperature spreads a chord of their difference alone
    assert result[0, 2] == pytest.approx(0.01 * 0.006 + 0.001 * 0.001 + 0.002 * 0.005 - 0.0005 * 0.0005, rel=1e-12)
    assert [sigma for _, _, sigma in spread_sigmas(spreads)] == pytest.approx(
        [np.linalg.norm(first[:, 1]), np.linalg.norm(second[:, 1])], rel=1e-12)


def test_without_covariance_a_draw_keeps_its_27_c_value():
    ends = model.end_draws(0.01, (), np.array([0.01, -0.02]), np.ones((2, 2)))
    assert ends == pytest.approx(np.array([[0.01, 0.01], [-0.02, -0.02]]), rel=1e-12)


def test_draws_over_temperature_follow_their_covariance():
    generator = np.random.default_rng(7)
    at_27 = generator.standard_normal(40000) * 0.011
    ends = model.end_draws(0.011, covariance(CORE_TERMS), at_27, generator.standard_normal((40000, 2)))
    drawn = np.cov(np.column_stack([ends[:, 0], at_27, ends[:, 1]]), rowvar=False)
    assert drawn == pytest.approx(np.array(covariance(CORE_TERMS)), rel=0.03)


def test_fully_correlated_ends_are_the_27_c_draw_scaled():
    ends = model.end_draws(0.01, covariance([[0.012, 0.01, 0.008]]), np.array([0.01, -0.005]), np.ones((2, 2)))
    assert ends == pytest.approx(np.array([[0.012, 0.008], [-0.006, -0.004]]), abs=1e-9)


def test_a_covariance_must_match_its_sigma_and_be_symmetric():
    with pytest.raises(ModelError, match="27 C"):
        ideal(sigma_core=0.01, core_covariance=covariance(CORE_TERMS))
    uneven = np.array(covariance(CORE_TERMS))
    uneven[0, 2] *= 1.1
    with pytest.raises(ModelError, match="symmetric"):
        ideal(sigma_core=0.011, core_covariance=tuple(map(tuple, uneven)))
    with pytest.raises(ModelError):
        ctat(sigma_loop=0.02, loop_covariance=((4e-4, 4e-4), (4e-4, 4e-4)))


def test_reshaped_drift_meets_the_three_points():
    linear, square = model.reshaped(200e-6, 0.7e-6, np.array([[1.0, 1.0], [1.01, 0.99]]))
    assert linear[0] == pytest.approx(200e-6, rel=1e-9) and square[0] == pytest.approx(0.7e-6, rel=1e-9)
    for dt, factor in ((-67, 1.01), (98, 0.99)):
        nominal = 1 + 200e-6 * dt + 0.7e-6 * dt ** 2
        assert 1 + linear[1] * dt + square[1] * dt ** 2 == pytest.approx(nominal * factor, rel=1e-12)


def test_core_draws_over_temperature_move_ibase_at_each_fit_temperature():
    parameters = ideal(i0=10e-6, a1=160e-6, a2=0.7e-6, sigma_core=0.011, core_covariance=covariance(CORE_TERMS))
    draws = model.draw(parameters, 5, 3)
    samples = model.sampled(parameters, draws)
    errors = {-40: draws.core_ends[:, 0], 27: draws.core, 125: draws.core_ends[:, 1]}
    for temperature, error in errors.items():
        assert model.ibase(samples, temperature) == pytest.approx(model.ibase(parameters, temperature) * (1 + error),
                                                                  rel=1e-12)


def test_core_draw_without_covariance_keeps_the_drift():
    parameters = ideal(i0=10e-6, a1=160e-6, a2=0.7e-6, sigma_core=0.011)
    samples = model.sampled(parameters, model.draw(parameters, 5, 3))
    assert samples.a1 == pytest.approx(np.full(5, 160e-6), rel=1e-9)
    assert samples.a2 == pytest.approx(np.full(5, 0.7e-6), rel=1e-9)


def test_core_draws_over_temperature_spread_the_chord():
    parameters = ideal(i0=10e-6, sigma_core=0.011, core_covariance=covariance(CORE_TERMS))
    samples = model.sampled(parameters, model.draw(parameters, 20000, 3))
    chords = (model.ibase(samples, 125) / model.ibase(samples, 27) - 1) / 98
    expected = math.hypot(0.011 - 0.0083, 0.0015) / 98
    assert np.std(chords) == pytest.approx(expected, rel=0.05)


def test_loop_draws_over_temperature_move_the_ratio_against_the_core():
    parameters = ideal(sigma_core=0.011, core_covariance=covariance(CORE_TERMS))
    loop_terms = [[0.0125, 0.0156, 0.0205], [0.002, 0.0, 0.003]]
    second = ctat(ratio=1.01, b2=1e-6, sigma_loop=0.0156, loop_covariance=covariance(loop_terms))
    first, draws = model.draw_both(parameters, second, 5, 3)
    assert np.array_equal(draws.arrays.core_ends, first.core_ends)
    _, sampled = model.sampled_second(parameters, second, draws)
    loop = {-40: draws.loop_ends[:, 0], 27: draws.loop, 125: draws.loop_ends[:, 1]}
    core = {-40: first.core_ends[:, 0], 27: first.core, 125: first.core_ends[:, 1]}
    for temperature in model.FIT_TEMPERATURES:
        assert model.unit_ratio(sampled, temperature) == pytest.approx(
            model.unit_ratio(second, temperature) * (1 + loop[temperature]) / (1 + core[temperature]), rel=1e-12)


# PARAMETER FILES

def test_parameters_load_from_the_bench_file():
    parameters = model.load(CASES / "model_good.json")
    assert parameters.i0 == 1.0264e-05
    assert parameters.sink == (1.0105, 2.0182, 4.0302, 8.046, 1.0105)
    assert parameters.transfer == 0.9984


def test_parameters_round_trip(tmp_path):
    parameters = model.load(CASES / "model_good.json")
    model.save(parameters, tmp_path / "model.json", corner="typ")
    assert model.load(tmp_path / "model.json") == parameters


@pytest.mark.parametrize("name", ["model_truncated.json", "model_missing.json", "model_garbled.json",
                                  "model_short.json"])
def test_a_broken_parameter_file_fails(name):
    with pytest.raises(ModelError):
        model.load(CASES / name)


def test_second_output_loads_from_the_bench_file():
    second = model.load_second(CASES / "model_two_outputs.json")
    assert second.ratio == 1.0125 and second.b1 == -0.002314
    assert second.tc == (0.9978, 1.9957, 3.9914, 7.9828)
    assert model.load(CASES / "model_two_outputs.json") == model.load(CASES / "model_good.json")


def test_second_output_round_trip(tmp_path):
    parameters = model.load(CASES / "model_two_outputs.json")
    second = model.load_second(CASES / "model_two_outputs.json")
    model.save(parameters, tmp_path / "model.json", second=second, corner="typ")
    assert model.load_second(tmp_path / "model.json") == second
    assert model.load(tmp_path / "model.json") == parameters


@pytest.mark.parametrize("name", ["model_good.json", "model_second_missing.json", "model_second_garbled.json",
                                  "model_second_short.json", "model_truncated.json"])
def test_a_file_without_whole_second_output_terms_fails(name):
    with pytest.raises(ModelError):
        model.load_second(CASES / name)


def test_a_parameter_that_is_not_finite_fails():
    with pytest.raises(ModelError):
        ideal(a1=math.inf)


# SAMPLES AND YIELD

def test_without_mismatch_every_sample_trims_to_the_same_code():
    result = model.trim_yield(model.sampled(IDEAL, model.draw(IDEAL, 300, 5)))
    # 10.4 uA: code -2 gives 10.075 uA (+0.75 %), code -3 gives 9.9125 uA (-0.875 %)
    assert set(result.codes) == {-2}
    assert result.error27 == pytest.approx(np.full(300, 0.75), abs=1e-9)
    assert result.yield27_pct() == 100.0
    assert result.yield_range_pct() == 100.0


def test_range_yield_sees_the_hot_end():
    parameters = ideal(a1=1e-3)
    result = model.trim_yield(model.sampled(parameters, model.draw(parameters, 200, 5)))
    # at 125 C the trimmed 10.075 uA becomes 10.075 x 1.098 = 11.062 uA
    assert result.yield27_pct() == 100.0
    assert result.yield_range_pct() == 0.0
    assert result.worst_range()[1] == pytest.approx(100 * (10.075 * 1.098 - 10) / 10, rel=1e-9)


def test_known_ibase_sigma_gives_the_trim_window_yield():
    # a sample trims within 2 % only while 0.98 / 1.234375 - 1 <= error <= 1.02 / 0.75 - 1
    parameters = ideal(i0=10e-6, sigma_core=0.2)
    result = model.trim_yield(model.sampled(parameters, model.draw(parameters, 1000, 11)), points=((27, 1.2),))
    expected = 100 * (normal_cdf(0.36 / 0.2) - normal_cdf((0.98 / 1.234375 - 1) / 0.2))
    assert expected == pytest.approx(81.27, abs=0.05)
    assert result.yield27_pct() == pytest.approx(expected, abs=4.0)
    assert np.std(result.i0 / 10e-6 - 1) == pytest.approx(0.2, rel=0.08)


def test_unit_sigma_averages_over_each_bit():
    parameters = ideal(sigma_source_unit=0.02)
    samples = model.sampled(parameters, model.draw(parameters, 4000, 3))
    assert np.std(samples.source[:, 0]) == pytest.approx(0.02, rel=0.06)
    assert np.std(samples.source[:, 3] / 8) == pytest.approx(0.02 / math.sqrt(8), rel=0.06)
    assert np.std(samples.sink[:, 3] / 8) == pytest.approx(0.02 / 2, rel=0.06)   # the four-unit PMOS copy
    assert np.all(samples.i0 == 10.4e-6)


def test_sink_units_follow_their_diode():
    parameters = ideal(sigma_sink_unit=0.02)
    samples = model.sampled(parameters, model.draw(parameters, 4000, 3))
    # each unit against the mean of the four-unit diode
    assert np.std(samples.sink[:, 4]) == pytest.approx(math.hypot(0.02, 0.01), rel=0.06)
    assert np.corrcoef(samples.sink[:, 0], samples.sink[:, 4])[0, 1] == pytest.approx(0.2, abs=0.06)


def test_mirror_error_moves_ibase_against_the_weights():
    parameters = ideal(sigma_mirror=0.01)
    samples = model.sampled(parameters, model.draw(parameters, 2000, 3))
    assert np.std(samples.i0 / 10.4e-6 - 1) == pytest.approx(0.01, rel=0.08)
    assert np.corrcoef(samples.i0, samples.source[:, 3])[0, 1] < -0.99


def test_seeds_are_fixed_per_corner():
    assert [model.seed(corner) for corner in ("typ", "slow", "fast")] == [1027, 2027, 3027]
    assert model.seed("nokit_corner") == model.seed("nokit_corner")
    parameters = ideal(sigma_core=0.01, sigma_source_unit=0.01)
    first = model.corner_samples(parameters, "typ", 50)
    again = model.corner_samples(parameters, "typ", 50)
    other = model.corner_samples(parameters, "slow", 50)
    assert np.array_equal(first.source, again.source)
    assert not np.array_equal(first.source, other.source)


def test_short_steps_trim_past_the_prediction():
    samples = model.sampled(ideal(source=(0.5, 1, 2, 4), sink=(0.5, 1, 2, 4, 0.5)),
                            model.draw(IDEAL, 3, 1))
    table = model.currents(samples)
    expected = [int(np.argmin(np.abs(row - 10e-6))) + model.code.LOWEST for row in table]
    assert list(model.trim(table)) == expected == [-5, -5, -5]


# SECOND OUTPUT SAMPLES

def test_both_outputs_keep_output_1_draws():
    parameters = ideal(sigma_core=0.01, sigma_mirror=0.002, sigma_source_unit=0.012, sigma_sink_unit=0.013)
    alone = model.draw(parameters, 50, 1027)
    first, _ = model.draw_both(parameters, CTAT, 50, 1027)
    for field in dataclasses.fields(alone):
        assert np.array_equal(getattr(alone, field.name), getattr(first, field.name))


def test_both_outputs_share_the_core_alone():
    parameters = ideal(sigma_core=0.01, sigma_mirror=0.01)
    first, own = model.draw_both(parameters, CTAT, 4000, 3)
    assert np.array_equal(first.core, own.arrays.core)
    assert np.std(own.arrays.mirror) == pytest.approx(0.01, rel=0.06)
    assert abs(np.corrcoef(first.mirror, own.arrays.mirror)[0, 1]) < 0.05


def test_main_units_make_up_the_second_mirror():
    # the mirror's sigma is its 64 units' alone, so the second output's mirror is their mean
    parameters = ideal(sigma_mirror=0.02 / 8, sigma_source_unit=0.02)
    _, own = model.draw_both(parameters, CTAT, 4000, 3)
    assert own.arrays.mirror == pytest.approx(own.main_units.mean(axis=-1), rel=1e-9)
    assert np.std(own.arrays.mirror) == pytest.approx(0.02 / 8, rel=0.06)


def test_tc_group_errors_against_the_main_device():
    # a group of 8 against the mean of the 64 units it belongs to: sigma sqrt(1/8 - 1/64)
    parameters = ideal(sigma_source_unit=0.02)
    _, second = both_samples(parameters, CTAT, 4000, 3)
    assert np.std(second.tc[:, 3] / 8 - 1) == pytest.approx(0.02 * math.sqrt(7 / 64), rel=0.06)
    assert np.std(second.tc[:, 0] - 1) == pytest.approx(0.02 * math.sqrt(1 - 1 / 64), rel=0.06)
    assert np.all(second.ratio == 1.0)


def test_loop_moves_the_ratio_and_the_core_moves_it_back():
    _, loop = both_samples(ideal(), ctat(ratio=1.01, sigma_loop=0.02), 4000, 3)
    assert np.std(loop.ratio / 1.01 - 1) == pytest.approx(0.02, rel=0.06)
    own, core = both_samples(ideal(sigma_core=0.01), ctat(ratio=1.01), 4000, 3)
    assert np.corrcoef(own.i0, core.ratio)[0, 1] < -0.99
    assert np.std(core.ratio / 1.01 - 1) == pytest.approx(0.01, rel=0.06)


# SECOND OUTPUT TRIM AND YIELD
# Ibase rising 200 ppm/K: the chord is +200 ppm/K at TC code 0 and
# (1.0196 (1 - 15 x 0.245/64) - 1)/98 = -397.5 ppm/K at 15, so TC code round(15 x 154.1/597.5) = 4

def test_second_output_trim_by_hand():
    own, second = both_samples(ideal(i0=10e-6, a1=200e-6), CTAT)
    result = model.tc_yield(own, second)
    assert list(result.trim.magnitude) == [0] * 4
    assert list(result.trim.tc_codes) == [4] * 4
    assert list(result.trim.codes) == [0] * 4
    assert result.level == pytest.approx(np.zeros(4), abs=1e-12)
    hot = 100 * (1.0196 * (1 - 4 * 0.245 / 64) - 1)
    cold = 100 * ((1 - 0.0134) * (1 + 4 * 0.1675 / 64) - 1)
    assert hot == pytest.approx(0.3987, abs=1e-4)
    assert result.worst_drift()[1] == pytest.approx(hot, rel=1e-9)
    assert result.worst_total()[1] == pytest.approx(hot, rel=1e-9)
    assert result.drift[0].min() == pytest.approx(cold, rel=1e-9)
    assert result.drift_yield_pct() == result.total_yield_pct() == 100.0
    assert result.drift_yield_pct(limit=0.39) == 0.0


def test_second_output_trim_corrects_the_level_of_its_tc_code():
    # a unit on vbc 20 % strong at 27 C: TC code 3 adds 0.6 units, so the code moves from 0 to -1
    own, second = both_samples(ideal(i0=10e-6, a1=200e-6), ctat(ratio=1.2))
    result = model.tc_yield(own, second)
    assert list(result.trim.tc_codes) == [3] * 4
    assert list(result.trim.codes) == [-1] * 4
    assert result.level == pytest.approx(np.full(4, 100 * 15 * 0.2 / 64), rel=1e-9)


def test_second_output_trim_refuses_a_rising_chord():
    own, second = both_samples(ideal(i0=10e-6, a1=200e-6), ctat(b1=2.5e-3))
    with pytest.raises(ValueError):
        model.tc_yield(own, second)


def test_second_output_trim_needs_samples():
    with pytest.raises(ModelError):
        model.tc_trim_samples(ideal(), CTAT)


def tc_result(drift, total=None, level=None):
    count = len(drift)
    empty = np.zeros(count, dtype=int)
    trimmed = model.TcTrim(i0=np.zeros(count), magnitude=empty, readings={}, tc_codes=empty, codes=empty)
    drift = np.array(drift, dtype=float)
    return model.TcYield(trim=trimmed, level=np.zeros(count) if level is None else np.array(level, dtype=float),
                         drift=drift, total=drift if total is None else np.array(total, dtype=float))


@pytest.mark.parametrize("rows, sample, value", [
    ([[0.1, -1.3], [1.0, 0.2]], 0, -1.3),
    ([[1.0, 0.2], [0.1, -1.3]], 1, -1.3),
    ([[0.1, 1.3], [-1.0, 0.2]], 0, 1.3),
])
def test_worst_drift_and_total_in_both_orders(rows, sample, value):
    result = tc_result(rows, total=np.array(rows) * 2)
    assert result.worst_drift() == (sample, value)
    assert result.worst_total() == (sample, 2 * value)


@pytest.mark.parametrize("level, sample, value", [([0.3, -1.9, 1.2], 1, -1.9), ([-1.9, 0.3, 1.2], 0, -1.9),
                                                  ([1.2, 0.3, 1.9], 2, 1.9)])
def test_worst_level_in_both_orders(level, sample, value):
    assert tc_result([[0.0]] * 3, level=level).worst_level() == (sample, value)


def test_drift_and_total_shares_at_their_limits():
    result = tc_result([[1.19, 0.0], [0.0, -1.21]], total=[[2.49, 0.0], [2.51, 0.0]])
    assert result.drift_yield_pct() == 50.0
    assert result.total_yield_pct() == 50.0


def test_share_of_garbled_errors_fails():
    with pytest.raises(ModelError):
        tc_result([[0.1, math.nan]]).drift_yield_pct()


def test_tc_figures_of_each_sample_by_the_bench_names():
    own, second = both_samples(ideal(i0=10e-6, a1=200e-6), CTAT)
    result = model.tc_yield(own, second)
    figures = result.figures()
    assert figures["tc_slope_c0_ppm"] == pytest.approx(np.full(4, 200.0), rel=1e-9)
    assert figures["tc_slope_c15_ppm"] == pytest.approx(np.full(4, -397.5), abs=0.1)
    assert figures["tc_drift_pct"] == pytest.approx(np.full(4, 0.3987), abs=1e-4)
    assert set(figures) == set(model.TC_TARGETS)
    assert result.share_pct(model.TC_TARGETS) == 100.0


def test_tc_shares_count_a_sample_only_when_every_named_figure_meets_its_target():
    # a unit on vbc 30 % weak at 27 C: the level moves by 15 x 0.3 / 64 = -7 % and the chord at 15 is short
    own, second = both_samples(ideal(i0=10e-6, a1=200e-6), ctat(ratio=0.7))
    result = model.tc_yield(own, second)
    assert result.share_pct(["tc_level_pct"]) == 0.0
    assert result.share_pct(["tc_slope_c0_ppm", "tc_drift_pct"]) == 100.0
    assert result.share_pct(["tc_slope_c0_ppm", "tc_level_pct"]) == 0.0


# WORST SAMPLE

@pytest.mark.parametrize("errors, sample, value", [
    ([0.5, -1.2, 0.9], 1, -1.2),
    ([0.9, -1.2, 0.5], 1, -1.2),
    ([1.2, -0.5], 0, 1.2),
    ([-0.5, 1.2], 1, 1.2),
])
def test_worst_27_c_sample_in_both_orders(errors, sample, value):
    result = model.Yield(i0=np.zeros(len(errors)), codes=np.zeros(len(errors), dtype=int),
                         error27=np.array(errors), range_errors=np.zeros((len(errors), 2)))
    assert result.worst27() == (sample, value)


@pytest.mark.parametrize("rows, sample, value", [
    ([[0.1, -3.0], [2.0, 2.5]], 0, -3.0),
    ([[2.0, 2.5], [0.1, -3.0]], 1, -3.0),
    ([[0.1, 2.9], [-2.5, 0.0]], 0, 2.9),
])
def test_worst_range_sample_in_both_orders(rows, sample, value):
    result = model.Yield(i0=np.zeros(2), codes=np.zeros(2, dtype=int), error27=np.zeros(2),
                         range_errors=np.array(rows))
    assert result.worst_range() == (sample, value)


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        model.worst_index(np.zeros((0, 3)))


# BENCH HELPERS

def test_netlist_groups_by_nodes_and_sizes():
    text = (CASES / "cells.spice").read_text()
    groups, kinds = mos_groups(text, "tektrim_core")
    assert groups == [["xp1_00", "xp1_01"], ["xp2_00"], ["xm1"], ["xm2"]]
    assert kinds == ["sg13_lv_pmos", "sg13_lv_pmos", "sg13_lv_nmos", "sg13_lv_nmos"]


def test_netlist_lists_the_core_resistors():
    text = (CASES / "cells.spice").read_text()
    assert [(name, kind) for name, _, kind in instances(text, "tektrim_core", ("rsil", "rppd"))] == [
        ("xr1", "rsil"), ("xr5", "rppd")]


def test_ctat_groups_leave_out_the_bypass_and_the_start_up():
    text = (CASES / "ctat.spice").read_text()
    groups, kinds = mos_groups(text, "tektrim_ctat")
    # each device of m1's two stacks sits between nets of its own, so each draws and is perturbed alone
    assert groups == [["xpa_0", "xpa_1"], ["xpb_0", "xpb_1"], ["xm1_0"], ["xm1_1"], ["xm1_2"], ["xm1_3"], ["xm2"]]
    assert kinds == ["sg13_lv_pmos"] * 2 + ["sg13_lv_nmos"] * 5


def test_sink_segments_by_position():
    text = (CASES / "cells.spice").read_text()
    places = [sink_position(nodes) for _, nodes, _ in instances(text, "tektrim_sink_array", ("sg13_lv_nmos",))]
    assert places == ["a top", "b middle", "c bottom"]


def test_a_missing_subcircuit_fails():
    with pytest.raises(ModelError):
        mos_groups((CASES / "cells.spice").read_text(), "tektrim_mirror")
    with pytest.raises(ModelError):
        mos_groups((CASES / "cells.spice").read_text().replace(".ends tektrim_core", ""), "tektrim_core")


def test_noise_density_is_read_on_log_scales():
    frequency = np.logspace(-1, 5, 61)
    density = 2e-9 * (frequency / 0.1) ** -0.5
    spot = density_at(frequency[::3], density[::3], 1e3)
    assert spot == pytest.approx(2e-9 * 1e-2, rel=1e-9)


def test_noise_density_outside_the_sweep_fails():
    with pytest.raises(ModelError):
        density_at([1.0, 10.0], [1e-12, 1e-12], 1e3)
    with pytest.raises(ModelError):
        density_at([1.0, 10.0], [1e-12, 0.0], 5.0)


def test_resistor_noise_share():
    resistors = {"xr1": ("rsil", 1e-10, 1e-11), "xr5": ("rppd", 2e-10, 0.0)}
    assert check_resistor_noise(resistors, 1e-9) == pytest.approx(100 * (1e-20 + 1e-22 + 4e-20) / 1e-18)


@pytest.mark.parametrize("resistors", [
    {"xr1": ("rsil", 1e-10, 1e-11), "xr5": ("rppd", 0.0, 1e-11)},
    {"xr1": ("rsil", 1e-10, 1e-11)},
])
def test_silent_or_missing_poly_resistor_fails(resistors):
    with pytest.raises(ModelError):
        check_resistor_noise(resistors, 1e-9)


# BIAS TREE

def tree_result(errors):
    return model.Yield(i0=np.full(len(errors), 10e-6), codes=np.zeros(len(errors), dtype=int),
                       error27=np.asarray(errors, dtype=float), range_errors=np.zeros((len(errors), 1)))


def test_tree_without_mismatch_carries_the_trimmed_error_and_its_copy():
    tree = model.Tree(copy=tuple([0.001] * 11 + [-0.002]))
    result = model.tree_yield(tree_result([0.5, -1.0]), tree, "typ")
    assert result.errors.shape == (2, 12)
    assert result.errors[0, 0] == pytest.approx(100 * (1.005 * 1.001 - 1))
    assert result.errors[1, 11] == pytest.approx(100 * (0.99 * 0.998 - 1))


def test_tree_common_draw_moves_every_output_alike():
    tree = model.Tree(copy=tuple([0.0] * 12), sigma_common=0.01)
    errors = model.tree_yield(tree_result([0.0] * 500), tree, "typ").errors
    assert np.allclose(errors, errors[:, :1])
    assert np.std(errors[:, 0]) == pytest.approx(1.0, rel=0.15)


def test_tree_own_draws_are_independent_and_seeded():
    tree = model.Tree(copy=tuple([0.0] * 12), sigma_own=0.003)
    first = model.tree_yield(tree_result([0.0] * 2000), tree, "slow").errors
    again = model.tree_yield(tree_result([0.0] * 2000), tree, "slow").errors
    assert np.array_equal(first, again)
    assert abs(np.corrcoef(first[:, 0], first[:, 1])[0, 1]) < 0.1
    assert np.std(first) == pytest.approx(0.3, rel=0.1)


def test_tree_yield_counts_a_sample_only_when_every_output_is_inside():
    tree = model.Tree(copy=tuple([0.0] * 11 + [0.03]))
    result = model.tree_yield(tree_result([0.0, -1.0]), tree, "typ")
    assert result.yield_pct() == 50.0
    assert result.worst() == (0, pytest.approx(3.0))


def test_tree_needs_twelve_copies():
    with pytest.raises(ModelError):
        model.Tree(copy=(0.0,) * 11)
