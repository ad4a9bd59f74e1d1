import pytest

from tektrimref.trim import closest_code

TARGET = 10e-6


def law(ibase, gain=1.0):
    """Output current against signed code, with gain scaling the step size."""
    return lambda k: ibase * (1 + gain * k / 64)


def closest(measure):
    return min(range(-16, 16), key=lambda k: abs(measure(k) - TARGET))


def search(measure):
    calls = []

    def counted(k):
        calls.append(k)
        return measure(k)

    return closest_code(counted), calls


@pytest.mark.parametrize("ibase", [9.3e-6, 9.87e-6, 10.0e-6, 10.4e-6, 11.6e-6, 12.8e-6])
def test_right_prediction_lands_on_the_closest_code(ibase):
    measure = law(ibase)
    (k, current, first), calls = search(measure)
    assert k == closest(measure)
    assert current == measure(k)
    assert first == ibase
    assert len(calls) <= 3


def test_short_steps_walk_down_past_the_prediction():
    measure = law(10.4e-6, gain=0.5)
    (k, current, first), calls = search(measure)
    assert calls[:2] == [0, -2]
    assert k == closest(measure) == -5


def test_short_steps_walk_up_past_the_prediction():
    measure = law(9.6e-6, gain=0.5)
    (k, current, first), calls = search(measure)
    assert calls[:2] == [0, 3]
    assert k == closest(measure) == 5


def test_long_steps_turn_back_towards_zero():
    measure = law(10.4e-6, gain=2.0)
    (k, current, first), calls = search(measure)
    assert calls == [0, -2, -1]
    assert k == closest(measure) == -1


def test_long_steps_turn_back_from_above():
    measure = law(9.6e-6, gain=2.0)
    (k, current, first), calls = search(measure)
    assert calls[:2] == [0, 3]
    assert k == closest(measure) == 1


def test_prediction_is_clamped_at_both_ends():
    (k, current, first), calls = search(law(7.0e-6))
    assert k == 15 and calls == [0, 15]
    (k, current, first), calls = search(law(14.0e-6))
    assert k == -16 and calls == [0, -16]
