# Model parameter measurement tests

import math

import numpy
import pytest

from search_reference import ideal_search
from sonde_tally import model_blocks

STEP = 2 / 7


def test_search_finds_known_threshold():
    print("model_blocks: a ten-decision search from 0 with a first step of 1 finds 0.6180 within its last step")
    levels, answers = ideal_search(0.618, 0.0, 1.0, 10)
    found, wrong = model_blocks.bracket_threshold(levels, answers)
    assert wrong == 0
    assert abs(found - 0.618) <= 1.0 / 2 ** 9


def test_search_levels_follow_decisions():
    print("model_blocks: the levels of a search follow its decisions")
    levels, answers = ideal_search(-1.3, 0.0, 1.0, 8)
    assert numpy.allclose(model_blocks.search_levels(answers, 0.0, 1.0), levels)
    assert numpy.allclose(model_blocks.search_levels([1, 0, 0], 0.5, 0.4), [0.5, 0.1, 0.3])


def test_search_with_one_decision_of_a_kind():
    print("model_blocks: a threshold just above the start leaves one 0 decision and is still found")
    levels, answers = ideal_search(1e-4, 0.0, 1.0, 10)
    assert numpy.count_nonzero(answers == 0) == 1
    found, _ = model_blocks.bracket_threshold(levels, answers)
    assert abs(found - 1e-4) <= 1.0 / 2 ** 9


def test_ramp_with_a_misplaced_decision():
    print("model_blocks: a ramp with one decision on the wrong side gives its midpoint and one error")
    levels = numpy.linspace(-1, 1, 11)
    answers = (levels > 0.05).astype(int)
    answers[3] = 1
    found, wrong = model_blocks.bracket_threshold(levels, answers)
    assert wrong == 1
    assert found == pytest.approx(0.1)


@pytest.mark.parametrize("levels, answers", [
    ([0.0, 0.5, 1.0], [0, 0, 0]),
    ([0.0, 0.5, 1.0], [1, 1, 1]),
    ([0.0, 0.5], [0, 1, 1]),
    ([0.0, float("nan"), 1.0], [0, 1, 1]),
    ([0.0, 0.5, 1.0], [0, 2, 1]),
    ([0.5, 0.5], [0, 1]),
    ([0.5], [1]),
])
def test_bracket_rejects_garbled(levels, answers):
    print("model_blocks: a search that cannot give a threshold is refused")
    with pytest.raises(ValueError):
        model_blocks.bracket_threshold(levels, answers)


def test_threshold_errors_known_answer():
    print("model_blocks: ideal thresholds have no error, one moved by a quarter step shows it")
    ideal = model_blocks.ideal_thresholds()
    assert numpy.allclose(ideal, [-6 / 7, -4 / 7, -2 / 7, 0, 2 / 7, 4 / 7, 6 / 7])
    assert numpy.allclose(model_blocks.threshold_errors(ideal), 0)
    moved = ideal.copy()
    moved[5] += STEP / 4
    assert numpy.allclose(model_blocks.threshold_errors(moved), [0, 0, 0, 0, 0, 0.25, 0])


@pytest.mark.parametrize("thresholds", [[0.0] * 6, [0.0] * 8, [0, 0, 0, float("inf"), 0, 0, 0]])
def test_threshold_errors_reject_garbled(thresholds):
    print("model_blocks: a threshold set of the wrong length or with a non-number is refused")
    with pytest.raises(ValueError):
        model_blocks.threshold_errors(thresholds)


def test_worst_in_both_orders():
    print("model_blocks: the entry farthest from zero is found whichever comes first")
    assert model_blocks.worst([0.1, -0.3, 0.2]) == (1, -0.3)
    assert model_blocks.worst([0.2, 0.3, -0.1]) == (1, 0.3)
    assert model_blocks.worst([-0.3, 0.2]) == (0, -0.3)
    assert model_blocks.worst([0.2, -0.3]) == (1, -0.3)


def test_slowest_in_both_orders():
    print("model_blocks: the lower of two slew rates is taken whichever comes first")
    assert model_blocks.slowest([7.6e6, 8.1e6]) == 7.6e6
    assert model_blocks.slowest([8.1e6, 7.6e6]) == 7.6e6
    for garbled in ([], [1e6, -1e6], [1e6, float("nan")]):
        with pytest.raises(ValueError):
            model_blocks.slowest(garbled)


def test_crossed_thresholds():
    print("model_blocks: thresholds out of rising order are counted")
    ideal = model_blocks.ideal_thresholds()
    assert model_blocks.crossed_thresholds(ideal) == 0
    crossed = ideal.copy()
    crossed[2], crossed[3] = crossed[3], crossed[2]
    assert model_blocks.crossed_thresholds(crossed) == 1


def square(time, period, start, high_time):
    return numpy.where(((time - start) % period) < high_time, 1.8, 0.0)


def test_phase_windows_known_answer():
    print("model_blocks: windows run from each rise of p2d to the next fall of p2")
    time = numpy.arange(0, 3000e-9, 0.1e-9)
    p2 = square(time, 1000e-9, 100e-9, 460e-9)
    p2d = square(time, 1000e-9, 103e-9, 460e-9)
    windows = model_blocks.phase_windows(time, p2d, p2, 1.8)
    assert len(windows) == 3
    assert numpy.allclose(windows[:, 1] - windows[:, 0], 457e-9, atol=0.2e-9)
    with pytest.raises(ValueError):
        model_blocks.phase_windows(time, numpy.zeros_like(time), p2, 1.8)


def settling(time, start, before, final, tau, slew, kick=0.0):
    """A step that slews at slew until it is slew*tau from its end, then settles with tau."""
    step = final - before
    slewing = max(abs(step) / slew - tau, 0.0)
    level = numpy.full_like(time, before)
    after = time >= start
    elapsed = time[after] - start
    linear = before + numpy.sign(step) * slew * numpy.minimum(elapsed, slewing)
    tail = final - numpy.sign(step) * min(abs(step), slew * tau) * numpy.exp(-(elapsed - slewing) / tau)
    level[after] = numpy.where(elapsed < slewing, linear, tail)
    level[after] += kick * numpy.exp(-elapsed / 1e-9)
    return level


def test_settling_tau_known_answer():
    print("model_blocks: a 25 ns settling after a feedthrough kick gives its time constant")
    time = numpy.arange(0, 600e-9, 1e-9)
    value = settling(time, 100e-9, 0.0, -0.114, 25e-9, 1e9, kick=0.03)
    tau = model_blocks.settling_tau(time, value, 100e-9, 555e-9, 0.0)
    assert tau == pytest.approx(25e-9, rel=0.02)


def test_settling_tau_with_finite_gain():
    print("model_blocks: a final level short of the step does not bend the time constant")
    time = numpy.arange(0, 600e-9, 2e-9)
    value = settling(time, 100e-9, 0.2, -0.5, 70e-9, 1e9)
    tau = model_blocks.settling_tau(time, value, 100e-9, 555e-9, 0.2)
    assert tau == pytest.approx(70e-9, rel=0.03)


def test_slew_rate_known_answer():
    print("model_blocks: a step that slews at 7.5 V/us gives that rate, up or down")
    time = numpy.arange(0, 600e-9, 1e-9)
    for final in (0.8, -0.8):
        value = settling(time, 100e-9, 0.0, final, 25e-9, 7.5e6, kick=-0.3 * final)
        rate = model_blocks.slew_rate(time, value, 100e-9, 555e-9, 0.0)
        assert rate == pytest.approx(7.5e6, rel=0.01)


@pytest.mark.parametrize("measure", [model_blocks.settling_tau, model_blocks.slew_rate])
def test_settling_rejects_garbled(measure):
    print("model_blocks: a flat, short, backward or non-finite record is refused")
    time = numpy.arange(0, 600e-9, 1e-9)
    flat = numpy.zeros_like(time)
    good = settling(time, 100e-9, 0.0, 0.8, 25e-9, 7.5e6)
    broken = good.copy()
    broken[300] = float("nan")
    with pytest.raises(ValueError):
        measure(time, flat, 100e-9, 555e-9, 0.0)
    with pytest.raises(ValueError):
        measure(time, broken, 100e-9, 555e-9, 0.0)
    with pytest.raises(ValueError):
        measure(time[::-1], good, 100e-9, 555e-9, 0.0)
    with pytest.raises(ValueError):
        measure(time, good, 100e-9, 700e-9, 0.0)
    with pytest.raises(ValueError):
        measure(time, good[:-1], 100e-9, 555e-9, 0.0)


def test_capacitance_known_answer():
    print("model_blocks: 150 fF carries 0.942 uA at 1 MHz for 1 V")
    current = 2 * math.pi * 1e6 * 150e-15
    assert model_blocks.capacitance(-current, 1e6, 1.0) == pytest.approx(150e-15)
    with pytest.raises(ValueError):
        model_blocks.capacitance(current, 0.0, 1.0)
    with pytest.raises(ValueError):
        model_blocks.capacitance(float("nan"), 1e6, 1.0)


def test_loop_gains_known_answer():
    print("model_blocks: a doubled + unit of element 2 gives a1 of 15/14 and that element 1.5 units")
    unit = 150e-15
    positive = [unit] * 7
    positive[2] = 2 * unit
    a1, a2, units = model_blocks.loop_gains(positive, [unit] * 7, 7 * unit, 7 * unit, [unit, unit],
                                            [unit, 1.25 * unit])
    assert a1 == pytest.approx(15 / 14)
    assert a2 == pytest.approx(0.9)
    assert numpy.allclose(units, [unit, unit, 1.5 * unit, unit, unit, unit, unit])


@pytest.mark.parametrize("arguments", [
    ([150e-15] * 6, [150e-15] * 7, 1e-12, 1e-12, [1e-13, 1e-13], [1e-13, 1e-13]),
    ([150e-15] * 7, [150e-15] * 7, 0.0, 1e-12, [1e-13, 1e-13], [1e-13, 1e-13]),
    ([150e-15] * 7, [150e-15] * 7, 1e-12, 1e-12, [1e-13], [1e-13, 1e-13]),
    ([150e-15] * 7, [float("nan")] * 7, 1e-12, 1e-12, [1e-13, 1e-13], [1e-13, 1e-13]),
    ([-150e-15] * 7, [150e-15] * 7, 1e-12, 1e-12, [1e-13, 1e-13], [1e-13, 1e-13]),
])
def test_loop_gains_reject_garbled(arguments):
    print("model_blocks: a capacitor set of the wrong size or sign is refused")
    with pytest.raises(ValueError):
        model_blocks.loop_gains(*arguments)


def test_mismatch_state():
    print("model_blocks: the header's MC_MM_SWITCH says whether the run is a mismatch sample")
    assert model_blocks.mismatch_state("* tt sample 1\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert not model_blocks.mismatch_state("* tt\n.param MC_MM_SWITCH=0\n")
    for garbled in ("* tt\n", ".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=0\n", ".param MC_MM_SWITCH=yes\n"):
        with pytest.raises(ValueError):
            model_blocks.mismatch_state(garbled)


def test_levels_known_answer():
    print("model_blocks: codes 0, 3 and 7 stand for -1, -1/7 and +1 of full scale")
    assert numpy.allclose(model_blocks.levels(numpy.array([0, 3, 7])), [-1, -1 / 7, 1])
    for garbled in (numpy.array([0, 8]), numpy.array([0.5, 1.0]), numpy.array([], dtype=int)):
        with pytest.raises(ValueError):
            model_blocks.levels(garbled)

