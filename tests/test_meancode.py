"""Mean-code measurement."""

import math

import numpy as np
import pytest

from sonde_tally import meancode
from sonde_tally.meancode import (
    StreamError,
    count_unresolved,
    error_pct_fs,
    mean_level,
    read_codes,
    window,
)


def plus_three_tenths():
    # Mean code 4.55, so the mean level is (2 x 4.55 - 7) / 7 = +0.3
    return [5, 4] * 9 + [5, 5]


def ideal_modulator(dcin, cycles):
    # Run the second-order CIFF loop with eight levels
    thresholds = (2.0 * np.arange(7) - 6.0) / 7.0
    y1 = y2 = 0.0
    codes = []
    for _ in range(cycles):
        w = dcin + 2.0 * y1 + y2
        k = int(np.count_nonzero(w > thresholds))
        v = (2.0 * k - 7.0) / 7.0
        y2 += y1
        y1 += dcin - v
        codes.append(k)
    return codes


def test_known_mean():
    print("checking a stream whose mean is +0.3")
    codes = plus_three_tenths()
    assert mean_level(codes, 0, 20) == pytest.approx(0.3, abs=1e-12)
    assert error_pct_fs(codes, 0.3, 0, 20) == pytest.approx(0.0, abs=1e-9)


def test_sign_and_scale_are_caught():
    print("checking that -0.3 and 0.6 do not pass for +0.3")
    codes = plus_three_tenths()
    assert error_pct_fs(codes, -0.3, 0, 20) == pytest.approx(60.0, abs=1e-9)
    assert error_pct_fs(codes, 0.6, 0, 20) == pytest.approx(30.0, abs=1e-9)
    assert error_pct_fs(codes, 0.15, 0, 20) == pytest.approx(15.0, abs=1e-9)


def test_window_skips_and_stops():
    print("checking the window")
    codes = [0] * 10 + plus_three_tenths() + [7] * 5
    assert list(window(codes, 10, 20)) == plus_three_tenths()
    assert mean_level(codes, 10, 20) == pytest.approx(0.3, abs=1e-12)
    assert mean_level(codes, 0, 20) != pytest.approx(0.3, abs=1e-3)


def test_end_codes():
    print("checking the end codes")
    assert mean_level([0] * 8, 0, 8) == pytest.approx(-1.0)
    assert mean_level([7] * 8, 0, 8) == pytest.approx(1.0)
    assert mean_level([3, 4] * 4, 0, 8) == pytest.approx(0.0)


@pytest.mark.parametrize("dcin", [-0.7, 0.0, 0.3, 0.7])
def test_ideal_modulator_mean(dcin):
    print(f"checking an ideal loop at dcin = {dcin}")
    codes = ideal_modulator(dcin, 266)
    error = error_pct_fs(codes, dcin, 10, 256)
    print(f"error_pct_fs = {error:.4f}")
    assert error < 0.2


def test_missing_stream():
    print("checking a missing stream")
    with pytest.raises(StreamError):
        mean_level(None, 0, 10)
    with pytest.raises(StreamError):
        mean_level([], 0, 10)


def test_missing_file(tmp_path):
    print("checking a missing code file")
    with pytest.raises(StreamError):
        read_codes(tmp_path / "codes.txt")


def test_truncated_stream():
    print("checking a truncated stream")
    codes = plus_three_tenths()
    with pytest.raises(StreamError):
        mean_level(codes, 10, 20)
    with pytest.raises(StreamError):
        error_pct_fs(codes[:-1], 0.3, 0, 20)


@pytest.mark.parametrize("garbled", [
    [3, 4, 3.5, 4],
    [3, 4, 8, 4],
    [3, 4, -1, 4],
    [3, 4, math.nan, 4],
    [3, 4, math.inf, 4],
    [3, 4, "x", 4],
    "3434",
    [[3, 4], [3, 4]],
])
def test_garbled_stream(garbled):
    print(f"checking a garbled stream {garbled!r}")
    with pytest.raises(StreamError):
        mean_level(garbled, 0, 4)


def test_garbled_file(tmp_path):
    print("checking a garbled code file")
    path = tmp_path / "codes.txt"
    path.write_text("3\n4\nthree\n")
    with pytest.raises(StreamError):
        read_codes(path)
    path.write_text("3\n4\n5\n")
    assert list(read_codes(path)) == [3, 4, 5]


def test_bad_window():
    print("checking bad windows")
    codes = plus_three_tenths()
    for skip, take in [(-1, 10), (0, 0), (0.5, 10), (0, 10.0)]:
        with pytest.raises(StreamError):
            mean_level(codes, skip, take)


def test_unresolved_count():
    print("checking the unresolved count")
    vdd = 1.8
    samples = [0.0, 1.8, 0.17, 1.63, 0.19, 0.9, 1.61, 1.0]
    assert count_unresolved(samples, vdd) == 4
    assert count_unresolved([0.0, 1.8, 0.05, 1.75], vdd) == 0
    with pytest.raises(StreamError):
        count_unresolved([0.0, math.nan], vdd)
    with pytest.raises(StreamError):
        count_unresolved(None, vdd)
    with pytest.raises(StreamError):
        count_unresolved([0.0], 0.0)


def test_pack_bits_least_significant_first():
    print("meancode: packing bit records")
    words = meancode.pack_bits([[1, 0, 0], [0, 1, 0], [0, 0, 1]])
    assert list(words) == [1, 2, 4]


def test_pack_bits_rejects_garbled_records():
    print("meancode: garbled bit records")
    with pytest.raises(meancode.StreamError):
        meancode.pack_bits([[1, 0], [1]])
    with pytest.raises(meancode.StreamError):
        meancode.pack_bits([[1, 2]])
    with pytest.raises(meancode.StreamError):
        meancode.pack_bits([])


def test_code_mismatches_counts_each_kind_once():
    print("meancode: code mismatches between selects, D and the registered thermometer")
    selects = [0b0000111, 0b0011000, 0b1000001, 0b0000000]
    held = [0b0000111, 0b0000011, 0b0000011, 0b0000000]
    assert meancode.count_code_mismatches(selects, selects, selects, [3, 2, 2, 0], held) == 0

    # Break one cycle each way: a select that moves, a wrong D, a wrong thermometer
    moved = [0b0000111, 0b0011000, 0b1000011, 0b0000000]
    assert meancode.count_code_mismatches(selects, selects, moved, [3, 2, 2, 0], held) == 1
    assert meancode.count_code_mismatches(selects, selects, selects, [3, 2, 1, 0], held) == 1
    assert meancode.count_code_mismatches(selects, selects, selects, [3, 2, 2, 0], [0b1111, 3, 3, 0]) == 1
    assert meancode.count_code_mismatches(selects, moved, selects, [2, 2, 2, 0], [0b111, 3, 3, 1]) == 3


def test_code_mismatches_rejects_unequal_streams():
    print("meancode: unequal code streams")
    with pytest.raises(meancode.StreamError):
        meancode.count_code_mismatches([1, 2], [1, 2], [1, 2], [1], [1, 2])
    with pytest.raises(meancode.StreamError):
        meancode.count_code_mismatches([1, -2], [1, 2], [1, 2], [1, 1], [1, 2])
