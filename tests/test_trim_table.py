import numpy as np
import pytest

from tektrimref import code
from tektrimref.model import ModelError
from tektrimref.trim import ideal_start
from tektrimref.trim_table import bands, check, exhaustive, read, start_code, write

TARGET = 10e-6
CODES = np.arange(code.LOWEST, code.HIGHEST + 1)
IDEAL = 1 + CODES / 64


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
