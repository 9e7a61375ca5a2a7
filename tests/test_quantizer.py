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


def clocked_record(vdd=1.8):
    period, points = 100e-9, 400
    time = numpy.linspace(0, 10 * period, 10 * points + 1)
    phase = (time % period) / period
    lat = numpy.where((phase > 0.5) & (phase < 0.9), vdd, 0.0)
    cycle = numpy.floor(time / period - 0.5)
    since = time - (cycle + 0.5) * period
    decided = numpy.where(cycle >= 4, vdd, 0.0)
    output = numpy.where((cycle == 4) & (since < 2e-9), 0.0, decided)
    output = numpy.where(cycle > 4, vdd, output)
    return time, lat, output


def test_decisions_and_delay_at_latch_edges():
    print("quantizer: decisions sampled after each latch edge, and the decision delay")
    time, lat, output = clocked_record()
    edges, decisions = quantizer.decisions_at_latch(time, lat, [output], 1.8, 15e-9)
    assert len(edges) == 10
    assert list(decisions[0]) == [0, 0, 0, 0, 1, 1, 1, 1, 1, 1]
    delays = quantizer.decision_times(time, edges, output, 1.8, 15e-9)
    assert len(delays) == 1
    assert delays[0] == pytest.approx(2e-9, abs=0.5e-9)


def test_decisions_reject_undecided_output():
    print("quantizer: an output at mid-rail is not a decision")
    time, lat, _ = clocked_record()
    with pytest.raises(ValueError):
        quantizer.decisions_at_latch(time, lat, [numpy.full(len(time), 0.9)], 1.8, 15e-9)
    with pytest.raises(ValueError):
        quantizer.decisions_at_latch(time, numpy.zeros(len(time)), [numpy.zeros(len(time))], 1.8, 15e-9)
