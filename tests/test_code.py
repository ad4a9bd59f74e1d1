import pytest

from tektrimref import code


def word(text):
    return int(text, 2)


def test_lowest_code_gives_three_quarters():
    assert code.ratio(word("11111")) == 0.75
    assert code.decode(word("11111")) == (0, 16, -16)


def test_highest_code_gives_plus_23_4_percent():
    assert code.ratio(word("01111")) == 1.234375
    assert code.decode(word("01111")) == (15, 0, 15)


def test_sign_alone_gives_one_step_down():
    assert code.ratio(word("10000")) == 0.984375
    assert code.decode(word("10000")) == (0, 1, -1)


def test_every_word_follows_the_equations():
    for b in range(32):
        b4 = (b >> 4) & 1
        total = sum(((b >> i) & 1) << i for i in range(4))
        negative = b4 * (1 + total)
        positive = (1 - b4) * total
        assert code.decode(b) == (positive, negative, positive - negative)
        assert code.ratio(b) == 1 + (positive - negative) / 64
        assert code.encode(positive - negative) == b


def test_signed_order_runs_from_11111_to_01111():
    order = code.signed_order()
    assert len(order) == 32
    assert order[0] == word("11111")
    assert order[15] == word("10000")
    assert order[16] == word("00000")
    assert order[-1] == word("01111")
    assert [code.decode(b)[2] for b in order] == list(range(-16, 16))


def test_pin_levels_put_the_sign_first():
    assert code.bits(word("10010")) == (1, 0, 0, 1, 0)


def test_out_of_range_fails():
    with pytest.raises(ValueError):
        code.decode(32)
    with pytest.raises(ValueError):
        code.encode(16)
    with pytest.raises(ValueError):
        code.encode(-17)
