import pytest

from tektrimref.spice import SpiceError
from tektrimref.tc_trim import CURVATURE_RISE, VERIFY_HIGH, VERIFY_LOW, VERIFY_STEP, chord, corrected_code, tc_code
from tektrimref.trim import Bench


def test_chord_is_per_kelvin_from_27_to_125_c():
    assert chord(10e-6, 10.098e-6) == pytest.approx(100e-6)
    assert chord(10.098e-6, 10e-6) == pytest.approx(-99.03e-6, rel=1e-3)


def test_tc_code_aims_at_the_curvature_rise():
    target = CURVATURE_RISE / 98
    assert target == pytest.approx(45.9e-6, rel=1e-3)
    assert tc_code(160e-6, -700e-6) == 2
    assert tc_code(160e-6, -400e-6) == 3


@pytest.mark.parametrize("low, high, expected", [(20e-6, -700e-6, 0), (-200e-6, -900e-6, 0), (900e-6, 100e-6, 15)])
def test_tc_code_stays_inside_its_range(low, high, expected):
    assert tc_code(low, high) == expected


def test_tc_code_refuses_a_chord_that_rises_with_the_code():
    with pytest.raises(ValueError):
        tc_code(-700e-6, 160e-6)


def test_magnitude_is_corrected_by_the_level_that_the_tc_code_adds():
    # 10.1 uA at code 3 and TC code 0, 0.02 uA more a unit of TC code, steps of 9.6 / 64 uA
    assert corrected_code(3, 10.1e-6, 0.02e-6, 5, 9.6e-6) == 2
    assert corrected_code(3, 10.1e-6, -0.02e-6, 5, 9.6e-6) == 3
    assert corrected_code(3, 9.7e-6, 0.0, 0, 9.6e-6) == 5


def test_corrected_magnitude_stays_inside_the_code_range():
    assert corrected_code(15, 8e-6, 0.0, 0, 8e-6) == 15
    assert corrected_code(-16, 13e-6, 0.0, 0, 13e-6) == -16


# THE TEMPERATURE SWEEP OF THE VERIFICATION
class SweptSession:
    """Stands in for the ngspice session: a DC sweep of the temperature with the points given."""

    def __init__(self, temperatures):
        self.temperatures = temperatures
        self.commands = []

    def solve(self, analysis):
        self.commands.append(analysis)

    def command(self, text):
        self.commands.append(text)

    def points(self, name):
        if name == "temp-sweep":
            return list(self.temperatures)
        scale = 1e-6 if name == "vamm#branch" else 2e-6
        return [10 * scale + 1e-9 * temperature for temperature in self.temperatures]


def swept_bench(temperatures):
    bench = Bench.__new__(Bench)
    bench.session = SweptSession(temperatures)
    return bench


def test_a_temperature_sweep_gives_both_currents_at_every_point():
    bench = swept_bench([-40 + 5 * n for n in range(34)])
    currents = bench.temperature_sweep(VERIFY_LOW, VERIFY_HIGH, VERIFY_STEP)
    assert sorted(currents) == [-40 + 5 * n for n in range(34)]
    assert currents[-40] == pytest.approx((10e-6 - 40e-9, 20e-6 - 40e-9))
    assert currents[125] == pytest.approx((10e-6 + 125e-9, 20e-6 + 125e-9))
    assert bench.session.commands[0] == "dc temp -40 125 5"
    # the sweep leaves the circuit at its last temperature
    assert bench.session.commands[-1] == "option temp=125"


@pytest.mark.parametrize("temperatures", [[-40 + 5 * n for n in range(33)], [-40 + 5 * n for n in range(33)] + [126]])
def test_a_short_or_shifted_temperature_sweep_fails(temperatures):
    with pytest.raises(SpiceError, match="temperature sweep"):
        swept_bench(temperatures).temperature_sweep(VERIFY_LOW, VERIFY_HIGH, VERIFY_STEP)
