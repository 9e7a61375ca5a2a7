# Settling-time measurement tests

import numpy
import pytest

from sonde_tally import settle


def exponential(tau, start=1e-6, stop=30e-6, points=3001, final=1.0):
    time = numpy.linspace(0, stop, points)
    value = numpy.where(time < start, 0.0, final * (1 - numpy.exp(-(time - start) / tau)))
    return time, value


def test_exponential_known_answer():
    print("settle: first-order step, tau 1 us, 1% band")
    time, value = exponential(1e-6)
    found = settle.settle_time(time, value, 1e-6, 0.01, 2e-6)
    assert found == pytest.approx(numpy.log(100) * 1e-6, rel=0.01)


def test_slower_settles_later_in_both_orders():
    print("settle: a slower step reports the longer time")
    fast = settle.settle_time(*exponential(0.5e-6), 1e-6, 0.01, 2e-6)
    slow = settle.settle_time(*exponential(2e-6), 1e-6, 0.01, 2e-6)
    assert slow == pytest.approx(4 * fast, rel=0.02)
    assert slow > fast


def test_negative_final_value():
    print("settle: a step to a negative value")
    time, value = exponential(1e-6, final=-0.5)
    assert settle.settle_time(time, value, 1e-6, 0.01, 2e-6) == pytest.approx(numpy.log(100) * 1e-6, rel=0.01)


def test_late_glitch_counts():
    print("settle: a glitch after settling moves the answer")
    time, value = exponential(1e-6)
    value[(time > 20e-6) & (time < 20.5e-6)] += 0.05
    assert settle.settle_time(time, value, 1e-6, 0.01, 2e-6) > 19e-6


def test_garbled_inputs_raise():
    print("settle: missing, short or garbled input raises")
    time, value = exponential(1e-6)
    with pytest.raises(ValueError):
        settle.settle_time(time[:2], value[:2], 0, 0.01, 1e-7)
    bad = value.copy()
    bad[100] = numpy.nan
    with pytest.raises(ValueError):
        settle.settle_time(time, bad, 1e-6, 0.01, 2e-6)
    with pytest.raises(ValueError):
        settle.settle_time(time, value[:-1], 1e-6, 0.01, 2e-6)
    with pytest.raises(ValueError):
        settle.settle_time(time, value, 40e-6, 0.01, 2e-6)
    with pytest.raises(ValueError):
        settle.settle_time(time[::-1], value, 1e-6, 0.01, 2e-6)


def test_never_settling_raises():
    print("settle: a ramp that never settles raises")
    time = numpy.linspace(0, 10e-6, 101)
    value = numpy.where(numpy.arange(101) % 2 == 0, 1.0, 1.2)
    with pytest.raises(ValueError):
        settle.settle_time(time, value, 1e-6, 0.01, 1e-6)


def test_samples_after_start():
    print("settle: held samples that begin after the start")
    time = numpy.arange(5, 40) * 1e-6
    value = 1 - numpy.exp(-time / 2e-6)
    assert settle.settle_time(time, value, 0.0, 0.01, 3e-6) == pytest.approx(10e-6)
