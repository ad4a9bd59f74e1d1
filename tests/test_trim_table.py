import dataclasses

import numpy as np
import pytest

from tektrimref import code, model
from tektrimref.model import ModelError
from tektrimref.trim import ideal_start
from tektrimref.trim_table import HEADER, bands, check, exhaustive, read, start_code, tc_check, write

TARGET = 10e-6
CODES = np.arange(code.LOWEST, code.HIGHEST + 1)
IDEAL = 1 + CODES / 64

# Ibase rising 200 ppm/K and a unit on vbc 20 % strong at 27 C, falling 2,500 ppm/K: the chord is +200 ppm/K
# at TC code 0 and -484.8 ppm/K at 15, so TC code 3, which adds 0.6 units at 27 C
PARAMETERS = model.Parameters(i0=10e-6, a1=200e-6, a2=0.0, s=0.0, source=(1, 2, 4, 8), sink=(1, 2, 4, 8, 1),
                              source_tc=0.0, sink_tc=0.0, source_leak=0.0, source_leak_rate=0.05, sink_leak=0.0,
                              sink_leak_rate=0.05)
SECOND = model.SecondOutput(ratio=1.2, b1=-2.5e-3, b2=0.0, s=0.0, tc=(1, 2, 4, 8))


def second_samples(parts):
    """Output 2's parameters and terms with one row per part, each part given by its Ibase and unit size."""
    parameters = dataclasses.replace(PARAMETERS, i0=np.array([i0 for i0, _ in parts]),
                                     source=np.array([unit * np.array([1, 2, 4, 8]) for _, unit in parts]),
                                     sink=np.array([unit * np.array([1, 2, 4, 8, 1]) for _, unit in parts]))
    second = dataclasses.replace(SECOND, ratio=np.full(len(parts), SECOND.ratio),
                                 tc=np.tile(SECOND.tc, (len(parts), 1)))
    return parameters, second


def test_ideal_weights_give_the_ideal_start():
    start = start_code(bands(IDEAL))
    for first in np.linspace(8.3e-6, 13.0e-6, 200):
        assert start(first) == min(max(ideal_start(first), code.LOWEST), code.HIGHEST)


def test_band_edges_by_hand():
    # codes 0 and 1 share the edge 2 x 10 uA / (1 + 65/64) = 9.9225 uA
    table = bands(IDEAL)
    low, high, k = table[-code.LOWEST]
    assert k == 0
    assert low == pytest.approx(2 * TARGET / (2 + 1 / 64), rel=1e-12)
    assert high == pytest.approx(2 * TARGET / (2 - 1 / 64), rel=1e-12)
    assert table[0][1] == np.inf and table[-1][0] == 0.0


def test_strong_sink_moves_the_negative_bands():
    # sink units 8 % strong: code -8 gives 1 - 8 x 1.08 / 64
    strong = np.where(CODES < 0, 1 + CODES * 1.08 / 64, IDEAL)
    first = TARGET / (1 - 8 * 1.08 / 64)
    assert start_code(bands(IDEAL))(first) == -9
    assert start_code(bands(strong))(first) == -8


def test_falling_output_fails():
    with pytest.raises(ModelError):
        bands(IDEAL[::-1])


def test_check_counts_the_walk():
    table = bands(IDEAL)
    rows = np.array([first * IDEAL for first in (9.0e-6, 10.0e-6, 12.0e-6)])
    figures = check(table, rows)
    assert figures["same_pct"] == 100
    assert figures["start_hit_pct"] == 100
    # code 0, the start, and one neighbour each side at most
    assert figures["measurements_max"] <= 3
    assert figures["worst_gap_pct"] == pytest.approx(0, abs=1e-12)


def test_check_finds_a_wrong_start_and_walks():
    # the table built for ideal units, the part with sink units 8 % strong
    table = bands(IDEAL)
    strong = np.where(CODES < 0, 1 + CODES * 1.08 / 64, IDEAL)
    row = 10e-6 / (1 - 8 * 1.08 / 64) * strong
    assert exhaustive(row) == -8
    figures = check(table, np.array([row]))
    assert figures["start_hit_pct"] == 0
    assert figures["same_pct"] == 100


def test_no_samples_fails():
    with pytest.raises(ModelError):
        check(bands(IDEAL), np.empty((0, 32)))


# SECOND OUTPUT

def test_second_output_moves_its_code_for_the_tc_level():
    # code 0 at TC code 0, then 0.6 units from TC code 3 take it to -1, which the search finds too
    figures = tc_check(bands(IDEAL), *second_samples([(10e-6, 1.0)] * 3))
    assert figures["same_pct"] == 100 and figures["moved_pct"] == 100
    assert figures["tc_low"] == figures["tc_high"] == 3
    assert figures["worst_gap_pct"] == pytest.approx(0, abs=1e-12)


def test_second_output_check_finds_a_missed_code():
    # units 20 % strong and 9.625 uA: code 2 at TC code 0 (9.9859 uA), and with TC code 3 the correction in
    # ideal steps, round((10 - 10.0762) / 0.1504) = -1, gives code 1 at 9.8957 uA where code 2 gives 10.0762 uA
    figures = tc_check(bands(IDEAL), *second_samples([(9.625e-6, 1.2)]))
    assert figures["same_pct"] == 0
    assert figures["worst_gap_pct"] == pytest.approx(100 * (0.10430 - 0.07617) / 10, abs=1e-4)


@pytest.mark.parametrize("parts", [[(9.625e-6, 1.2), (10.175e-6, 1.2)], [(10.175e-6, 1.2), (9.625e-6, 1.2)]])
def test_second_output_worst_gap_in_both_orders(parts):
    figures = tc_check(bands(IDEAL), *second_samples(parts))
    assert figures["same_pct"] == 0
    assert figures["worst_gap_pct"] == pytest.approx(0.315625, abs=1e-6)


def test_second_output_check_needs_samples():
    parameters, second = second_samples([(10e-6, 1.0)])
    empty = dataclasses.replace(parameters, i0=np.empty(0), source=np.empty((0, 4)), sink=np.empty((0, 5)))
    with pytest.raises(ModelError):
        tc_check(bands(IDEAL), empty, dataclasses.replace(second, ratio=np.empty(0), tc=np.empty((0, 4))))


def test_header_gives_the_second_output_procedure():
    assert "45.9 ppm/K" in HEADER
    assert "TC codes 0 and 15 at 27 and 125 C" in HEADER


def test_table_round_trip(tmp_path):
    path = tmp_path / "table.csv"
    table = bands(IDEAL)
    write(table, path)
    again = read(path)
    assert [row[2] for row in again] == [row[2] for row in table]
    assert again[10][0] == pytest.approx(table[10][0], rel=1e-5)


def test_table_with_a_gap_fails(tmp_path):
    path = tmp_path / "table.csv"
    write(bands(IDEAL), path)
    lines = path.read_text().splitlines()
    number = next(index for index, line in enumerate(lines) if line.endswith(",0,00000"))
    low, high, k, word = lines[number].split(",")
    lines[number] = ",".join([f"{float(low) + 0.01:.4f}", high, k, word])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read(path)


def test_garbled_or_short_table_fails(tmp_path):
    path = tmp_path / "table.csv"
    write(bands(IDEAL), path)
    text = path.read_text()
    path.write_text(text.replace(",0,00000", ",0,00001"))
    with pytest.raises(ValueError):
        read(path)
    path.write_text("\n".join(text.splitlines()[:-1]) + "\n")
    with pytest.raises(ValueError):
        read(path)


def test_committed_table_reads():
    table = read("tektrimref/trim_table.csv")
    assert [row[2] for row in table] == list(range(code.LOWEST, code.HIGHEST + 1))
    # 10 uA at code 0 lies in code 0's band
    assert start_code(table)(10e-6) == 0
