# Quantizer threshold and gain tests

import numpy
import pytest

from sonde_tally import quantizer


def test_ideal_thresholds():
    print("quantizer: ideal thresholds of eight levels")
    ideal = quantizer.ideal_thresholds()
    assert ideal == pytest.approx([-0.8 * 6 / 7, -0.8 * 4 / 7, -0.8 * 2 / 7, 0.0, 0.8 * 2 / 7, 0.8 * 4 / 7, 0.8 * 6 / 7])


def test_threshold_of_clean_ramp():
    print("quantizer: threshold between the last 0 and the first 1")
    inputs = numpy.linspace(-0.8, 0.8, 161)
    decisions = (inputs > 0.2285).astype(int)
    level, wrong = quantizer.threshold(inputs, decisions)
    assert level == pytest.approx(0.225, abs=1e-9)
    assert wrong == 0


def test_threshold_ignores_order_and_counts_bubbles():
    print("quantizer: unsorted samples and a bubble")
    inputs = numpy.array([0.3, -0.1, 0.1, 0.2, -0.2, 0.0])
    decisions = numpy.array([1, 0, 1, 1, 1, 0])
    level, wrong = quantizer.threshold(inputs, decisions)
    assert level == pytest.approx(0.05)
    assert wrong == 1


def test_threshold_rejects_unchanging_and_garbled_input():
    print("quantizer: no transition, unequal lengths, bad decisions, NaN")
    inputs = numpy.linspace(-1, 1, 11)
    with pytest.raises(ValueError):
        quantizer.threshold(inputs, numpy.zeros(11, dtype=int))
    with pytest.raises(ValueError):
        quantizer.threshold(inputs, numpy.ones(11, dtype=int))
    with pytest.raises(ValueError):
        quantizer.threshold(inputs, numpy.zeros(10, dtype=int))
    with pytest.raises(ValueError):
        quantizer.threshold(inputs, numpy.full(11, 2))
    with pytest.raises(ValueError):
        quantizer.threshold(numpy.where(inputs > 0.5, numpy.nan, inputs), (inputs > 0).astype(int))
    with pytest.raises(ValueError):
        quantizer.threshold([], [])


def test_gain_of_scaled_thresholds():
    print("quantizer: thresholds at half spacing give gain 2, reversed ones gain -1")
    ideal = quantizer.ideal_thresholds()
    gain, offset = quantizer.gain_fit(0.5 * ideal + 0.01, ideal)
    assert gain == pytest.approx(2.0)
    assert offset == pytest.approx(0.01)
    gain, _ = quantizer.gain_fit(-ideal, ideal)
    assert gain == pytest.approx(-1.0)
    gain, _ = quantizer.gain_fit(1.25 * ideal, ideal)
    assert gain == pytest.approx(0.8)


def test_gain_rejects_garbled_input():
    print("quantizer: gain fit of missing or garbled thresholds")
    ideal = quantizer.ideal_thresholds()
    with pytest.raises(ValueError):
        quantizer.gain_fit(ideal[:6], ideal)
    with pytest.raises(ValueError):
        quantizer.gain_fit([], [])
    with pytest.raises(ValueError):
        quantizer.gain_fit(numpy.full(7, numpy.nan), ideal)
    with pytest.raises(ValueError):
        quantizer.gain_fit(numpy.zeros(7), ideal)
    with pytest.raises(ValueError):
        quantizer.gain_fit(ideal, numpy.zeros(7))


def test_worst_error_in_both_orders():
    print("quantizer: the worst error is found wherever it sits")
    ideal = numpy.array([-0.5, 0.0, 0.5])
    index, error = quantizer.worst_error(ideal + [0.03, 0.0, -0.01], ideal)
    assert (index, error) == (0, pytest.approx(0.03))
    index, error = quantizer.worst_error(ideal + [0.01, 0.0, -0.03], ideal)
    assert (index, error) == (2, pytest.approx(-0.03))
    with pytest.raises(ValueError):
        quantizer.worst_error([0.1], ideal)
    with pytest.raises(ValueError):
        quantizer.worst_error([numpy.nan, 0, 0], ideal)


PERIOD = 100e-9
VDD = 1.8


def latch_record(decisions, flip=None, late=None, undecided=None, points=2000):
    """A comparator record over len(decisions) latch pulses.

    lat is high from 0.5 to 0.9 of each period and the strobe falls at 0.6. The StrongARM output on
    the deciding side falls 1 ns after lat rises, and q follows 0.2 ns later. flip reverses q 5 ns
    after the decision of that pulse, late delays that pulse's decision to 15 ns, and undecided
    leaves both outputs high in that pulse.
    """
    cycles = len(decisions)
    time = numpy.linspace(0, cycles * PERIOD, cycles * points + 1)
    cycle = numpy.minimum((time // PERIOD).astype(int), cycles - 1)
    since = time - cycle * PERIOD
    lat_on = (since >= 0.5 * PERIOD) & (since < 0.9 * PERIOD)
    lat = numpy.where(lat_on, VDD, 0.0)
    strobe = numpy.where(since < 0.6 * PERIOD, VDD, 0.0)
    delay = numpy.where(cycle == late, 15e-9, 1e-9)
    decided = lat_on & (since >= 0.5 * PERIOD + delay) & (cycle != undecided)
    value = numpy.asarray(decisions)[cycle]
    outl = numpy.where(decided & (value == 1), 0.0, VDD)
    outr = numpy.where(decided & (value == 0), 0.0, VDD)

    # Hold q from each decision on, and reverse it where asked
    q = numpy.zeros(len(time))
    level = 0.0
    for i, t in enumerate(time):
        if lat_on[i] and since[i] >= 0.5 * PERIOD + delay[i] + 0.2e-9 and cycle[i] != undecided:
            level = VDD * value[i]
            if cycle[i] == flip and since[i] >= 0.5 * PERIOD + delay[i] + 5e-9:
                level = VDD * (1 - value[i])
        q[i] = level
    return time, lat, strobe, outl, outr, q


def test_latch_pulses_find_each_pulse():
    print("quantizer: latch pulses with their fall and strobe instants")
    time, lat, strobe, *_ = latch_record([0, 1, 1, 0])
    pulses = quantizer.latch_pulses(time, lat, strobe, VDD)
    assert len(pulses) == 4
    assert pulses[0] == pytest.approx([50e-9, 90e-9, 60e-9, 60e-9], abs=0.1e-9)
    assert pulses[3, 0] == pytest.approx(350e-9, abs=0.1e-9)


def test_latch_pulses_reject_missing_clock():
    print("quantizer: no latch pulse, or a strobe that never falls")
    time, lat, strobe, *_ = latch_record([0, 1, 1, 0])
    with pytest.raises(ValueError):
        quantizer.latch_pulses(time, numpy.zeros(len(time)), strobe, VDD)
    with pytest.raises(ValueError):
        quantizer.latch_pulses(time, lat, numpy.full(len(time), VDD), VDD)
    with pytest.raises(ValueError):
        quantizer.latch_pulses(time, lat, strobe, 0.0)


def test_comparator_cycles_time_the_decision():
    print("quantizer: decisions, their instants and the strobed values")
    decisions = [0, 1, 1, 0, 1]
    time, lat, strobe, outl, outr, q = latch_record(decisions)
    pulses = quantizer.latch_pulses(time, lat, strobe, VDD)
    decided, changed, undecided, strobed = quantizer.comparator_cycles(time, pulses, outl, outr, q, VDD)
    assert list(strobed) == decisions
    assert not changed.any() and not undecided.any()

    # A held decision takes the StrongARM's instant, a new one q's
    assert decided[0] - pulses[0, 0] == pytest.approx(1e-9, abs=0.1e-9)
    assert decided[1] - pulses[1, 0] == pytest.approx(1.2e-9, abs=0.1e-9)
    assert decided[2] - pulses[2, 0] == pytest.approx(1e-9, abs=0.1e-9)


def test_comparator_cycles_count_a_late_reversal():
    print("quantizer: a latched output that reverses after its decision is a change")
    for flip in (1, 2):
        time, lat, strobe, outl, outr, q = latch_record([0, 1, 1, 0], flip=flip)
        pulses = quantizer.latch_pulses(time, lat, strobe, VDD)
        _, changed, _, _ = quantizer.comparator_cycles(time, pulses, outl, outr, q, VDD)
        assert list(numpy.nonzero(changed)[0]) == [flip]


def test_comparator_cycles_flag_an_undecided_pulse():
    print("quantizer: both outputs high until lat falls is no decision")
    time, lat, strobe, outl, outr, q = latch_record([0, 1, 1, 0], undecided=2)
    pulses = quantizer.latch_pulses(time, lat, strobe, VDD)
    decided, _, undecided, _ = quantizer.comparator_cycles(time, pulses, outl, outr, q, VDD)
    assert list(numpy.nonzero(undecided)[0]) == [2]
    assert decided[2] == pytest.approx(pulses[2, 1])


def test_comparator_cycles_reject_unequal_records():
    print("quantizer: comparator records of another length")
    time, lat, strobe, outl, outr, q = latch_record([0, 1])
    pulses = quantizer.latch_pulses(time, lat, strobe, VDD)
    with pytest.raises(ValueError):
        quantizer.comparator_cycles(time, pulses, outl[:-1], outr, q, VDD)


def test_decision_margin_takes_the_slowest_in_either_order():
    print("quantizer: margin to the strobe from the slowest comparator of the worst pulse")
    decisions = [0, 1, 1, 0]
    slow = latch_record(decisions, late=2)
    fast = latch_record(decisions)
    for first, second in ((slow, fast), (fast, slow)):
        time, lat, strobe = first[:3]
        pulses = quantizer.latch_pulses(time, lat, strobe, VDD)
        decided = [quantizer.comparator_cycles(time, pulses, *record[3:], VDD)[0] for record in (first, second)]
        margin, worst = quantizer.decision_margin(pulses, decided)
        assert worst == 2
        assert margin == pytest.approx(10e-9 - 15e-9, abs=0.15e-9)
    with pytest.raises(ValueError):
        quantizer.decision_margin(pulses, [decided[0][:-1]])


def test_group_levels():
    print("quantizer: equal settings share a label")
    labels = quantizer.group_levels([[0.0, 0.001, 0.45, 0.45, 0.0], [0.0, 0.0, -0.2, 0.2, 0.0]], 0.02)
    assert labels[0] == labels[1] == labels[4]
    assert len(set(labels)) == 3
    with pytest.raises(ValueError):
        quantizer.group_levels([[0.0, numpy.nan]], 0.02)
    with pytest.raises(ValueError):
        quantizer.group_levels([[0.0, 0.1]], 0.0)


def ramp_groups(shift_first, shift_second):
    """Two settings, each a ramp over all thresholds, with the thresholds shifted by the given steps."""
    ideal = quantizer.ideal_thresholds()
    step = ideal[1] - ideal[0]
    ramp = numpy.linspace(-1.0, 1.0, 201)
    inputs = numpy.concatenate([ramp, ramp + 0.0013])
    groups = numpy.repeat([0, 1], len(ramp))
    shifts = numpy.concatenate([numpy.outer(shift_first, numpy.ones(len(ramp))),
                                numpy.outer(shift_second, numpy.ones(len(ramp)))], axis=1)
    decisions = (inputs > ideal[:, None] + step * shifts).astype(int)
    return inputs, decisions, groups, ideal, step


def test_threshold_errors_in_steps_and_in_both_orders():
    print("quantizer: each threshold's error in steps, in every setting")
    shift = numpy.zeros(7)
    shift[6] = 0.3
    for first, second in ((shift, -0.5 * shift), (-0.5 * shift, shift)):
        inputs, decisions, groups, ideal, step = ramp_groups(first, second)
        errors, misplaced = quantizer.threshold_errors(inputs, decisions, groups, ideal, step)
        assert misplaced == 0
        assert all(len(found) == 2 for found in errors)
        worst = max((error for _, error in errors[6]), key=abs)
        assert worst == pytest.approx(0.3, abs=0.03)
        assert all(abs(error) < 0.03 for found in errors[:6] for _, error in found)


def test_threshold_errors_reject_missing_and_garbled_input():
    print("quantizer: a threshold in reach that never switches, and bad shapes")
    inputs, decisions, groups, ideal, step = ramp_groups(numpy.zeros(7), numpy.zeros(7))
    stuck = decisions.copy()
    stuck[3] = 0
    with pytest.raises(ValueError):
        quantizer.threshold_errors(inputs, stuck, groups, ideal, step)
    with pytest.raises(ValueError):
        quantizer.threshold_errors(inputs, decisions[:6], groups, ideal, step)
    with pytest.raises(ValueError):
        quantizer.threshold_errors(inputs, decisions, groups[:-1], ideal, step)
    with pytest.raises(ValueError):
        quantizer.threshold_errors(inputs, decisions, groups, ideal, 0.0)


def test_threshold_errors_skip_thresholds_out_of_reach():
    print("quantizer: a setting that reaches only the upper thresholds")
    ideal = quantizer.ideal_thresholds()
    step = ideal[1] - ideal[0]
    inputs = numpy.linspace(0.3, 0.8, 60)
    decisions = (inputs > ideal[:, None]).astype(int)
    errors, _ = quantizer.threshold_errors(inputs, decisions, numpy.zeros(60, dtype=int), ideal, step)
    assert [len(found) for found in errors] == [0, 0, 0, 0, 0, 1, 1]
