"""Quantizer thresholds and gain."""

import numpy

from sonde_tally import waves

FULL_SCALE = 0.8
LEVELS = 8


def ideal_thresholds(full_scale=FULL_SCALE, levels=LEVELS):
    """Ideal thresholds of a mid-rise quantizer, (2k - levels + 2)/(levels - 1) of full scale."""
    steps = levels - 1
    return numpy.array([(2 * k - steps + 1) / steps * full_scale for k in range(steps)])


def decisions_at_latch(time, lat, outputs, vdd, delay):
    """Sample the latch clock's rising edges and each output a fixed delay later.

    Returns the latch instants and one row of 0/1 decisions for each output.
    """
    if not vdd > 0 or not delay > 0:
        raise ValueError("vdd and delay must be positive")
    edges = waves.rising_edges(time, lat, vdd / 2)
    edges = edges[edges + delay <= time[-1]]
    if len(edges) < 2:
        raise ValueError("fewer than two latch edges")
    decisions = []
    for output in outputs:
        level = waves.sample(time, output, edges + delay)
        undecided = numpy.abs(level - vdd / 2) < 0.4 * vdd
        if numpy.any(undecided):
            raise ValueError(f"{numpy.count_nonzero(undecided)} decisions not at a rail")
        decisions.append((level > vdd / 2).astype(int))
    return edges, numpy.array(decisions)


def threshold(inputs, decisions):
    """Input level that best separates the 0 decisions below from the 1 decisions above.

    Returns the midpoint of the best gap and the count of decisions on the wrong side of it.
    """
    inputs = numpy.asarray(inputs, dtype=float)
    decisions = numpy.asarray(decisions)
    if inputs.ndim != 1 or inputs.shape != decisions.shape or len(inputs) < 2:
        raise ValueError("inputs and decisions must be equal one-dimensional arrays")
    if not numpy.all(numpy.isfinite(inputs)):
        raise ValueError("non-finite input")
    if not numpy.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be 0 or 1")
    if numpy.all(decisions == decisions[0]):
        raise ValueError("the decisions never change over the input range")

    # Count errors for every split of the sorted samples
    order = numpy.argsort(inputs, kind="stable")
    level = inputs[order]
    ones = decisions[order]
    ones_below = numpy.concatenate([[0], numpy.cumsum(ones)])
    zeros_above = numpy.concatenate([numpy.cumsum((1 - ones)[::-1])[::-1], [0]])
    errors = ones_below + zeros_above

    # Keep splits with two samples on either side
    split = int(numpy.argmin(errors))
    if split < 2 or split > len(inputs) - 2:
        raise ValueError("the threshold lies at the end of the input range")
    return 0.5 * (level[split - 1] + level[split]), int(errors[split])


def gain_fit(measured, ideal):
    """Quantizer gain and offset from a least-squares line of measured against ideal thresholds.

    The gain is the inverse of the line's slope, so thresholds that close in raise it.
    """
    measured = numpy.asarray(measured, dtype=float)
    ideal = numpy.asarray(ideal, dtype=float)
    if measured.ndim != 1 or measured.shape != ideal.shape or len(measured) < 2:
        raise ValueError("measured and ideal thresholds must be equal one-dimensional arrays")
    if not (numpy.all(numpy.isfinite(measured)) and numpy.all(numpy.isfinite(ideal))):
        raise ValueError("non-finite threshold")
    if numpy.ptp(ideal) == 0:
        raise ValueError("the ideal thresholds are all equal")
    slope, offset = numpy.polyfit(ideal, measured, 1)
    if slope == 0:
        raise ValueError("the measured thresholds do not follow the ideal ones")
    return 1.0 / slope, offset


def worst_error(measured, ideal):
    """Index and signed value of the largest threshold error."""
    measured = numpy.asarray(measured, dtype=float)
    ideal = numpy.asarray(ideal, dtype=float)
    if measured.ndim != 1 or measured.shape != ideal.shape or len(measured) == 0:
        raise ValueError("measured and ideal thresholds must be equal one-dimensional arrays")
    error = measured - ideal
    if not numpy.all(numpy.isfinite(error)):
        raise ValueError("non-finite threshold")
    index = int(numpy.argmax(numpy.abs(error)))
    return index, float(error[index])



def decision_times(time, edges, output, vdd, delay):
    """Delay from a latch edge to the output's crossing of vdd/2, for each edge at which it changes."""
    edges = numpy.asarray(edges, dtype=float)
    settled = waves.sample(time, output, edges + delay) > vdd / 2
    rises = waves.rising_edges(time, output, vdd / 2)
    falls = waves.rising_edges(time, -output, -vdd / 2)
    delays = []
    for edge, previous, now in zip(edges[1:], settled[:-1], settled[1:]):
        if previous == now:
            continue
        crossings = rises if now else falls
        inside = crossings[(crossings >= edge) & (crossings <= edge + delay)]
        if len(inside) == 0:
            raise ValueError(f"no output crossing within {delay} s of the latch edge at {edge} s")
        delays.append(inside[0] - edge)
    return numpy.array(delays)
