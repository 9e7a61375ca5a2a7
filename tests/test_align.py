# Lining up the transistor and model code records

import numpy
import pytest

from sonde_tally import align


def record(pattern, length, delay=0, lead=(6,)):
    """A code record that repeats pattern after delay leading codes."""
    codes = list(lead) * delay + list(pattern) * (length // len(pattern) + 2)
    return numpy.array(codes[:length])


def test_equal_records_align_at_zero():
    print("align: two equal records of a four-code pattern")
    model = record([6, 5, 7, 6], 40)
    transistor = model[:30].copy()
    assert align.best_lag(transistor, model, 4, 22, 3) == (0, 22)
    assert align.same_codes(transistor, model, 0, 4, 22) == 22


def test_leading_code_shows_as_a_lag_of_one():
    print("align: the transistor record holds one leading code more than the model's")
    model = record([6, 5, 7, 6, 5, 7, 4], 40)
    transistor = record([6, 5, 7, 6, 5, 7, 4], 30, delay=1)
    lag, same = align.best_lag(transistor, model, 4, 22, 3)
    assert lag == 1 and same == 22
    assert align.same_codes(transistor, model, 0, 4, 22) < 22


def test_model_ahead_gives_a_negative_lag():
    print("align: the model record holds two leading codes more than the transistor's")
    transistor = record([3, 4, 4, 2, 5], 30)
    model = record([3, 4, 4, 2, 5], 40, delay=2, lead=(1,))
    assert align.best_lag(transistor, model, 4, 22, 3) == (-2, 22)


def test_tie_goes_to_the_smallest_lag():
    print("align: a constant record agrees at every lag, so the lag is 0")
    transistor = numpy.full(30, 6)
    model = numpy.full(40, 6)
    assert align.best_lag(transistor, model, 4, 22, 3) == (0, 22)


def test_lag_outside_the_records_is_an_error():
    print("align: a lag that reaches past either record is refused")
    transistor = numpy.full(30, 6)
    model = numpy.full(30, 6)
    with pytest.raises(ValueError, match="outside the model record"):
        align.same_codes(transistor, model, -3, 4, 24)
    with pytest.raises(ValueError, match="outside the model record"):
        align.same_codes(transistor, model, 5, 4, 22)
    with pytest.raises(ValueError, match="outside the transistor record"):
        align.same_codes(transistor, model, 0, 10, 22)


def test_records_must_be_integer_codes():
    print("align: a record of levels instead of codes is refused")
    with pytest.raises(ValueError, match="integer record"):
        align.same_codes(numpy.full(30, 0.5), numpy.full(30, 6), 0, 4, 10)


def test_pulses_start_after_the_first_strobe():
    print("align: a p2d pulse already high at release is left out, the next ones kept")
    strobes = numpy.array([1.0, 2.7, 3.7, 4.7])
    first = align.first_after(strobes, 2.0)
    rises = numpy.array([0.5, 2.72, 3.72, 4.72])
    falls = numpy.array([2.2, 3.2, 4.2])
    pulses = align.pulses_after(rises, falls, first)
    assert first == 2.7
    assert pulses.tolist() == [[2.72, 3.2], [3.72, 4.2]]


def test_no_strobe_after_release_is_an_error():
    print("align: a record with no strobe after release is refused")
    with pytest.raises(ValueError, match="no instant"):
        align.first_after([1.0, 1.5], 2.0)


def test_first_difference():
    print("align: the first differing code, and the length where none differs")
    model = numpy.array([6, 6, 6, 6, 5, 7, 6, 5])
    assert align.first_difference(numpy.array([6, 6, 6, 6, 6, 5, 7]), model) == 4
    assert align.first_difference(model[:6], model) == 6
