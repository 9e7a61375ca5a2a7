"""Quantizer thresholds and gain."""

import numpy

from sonde_tally import waves

FULL_SCALE = 0.8
LEVELS = 8


def ideal_thresholds(full_scale=FULL_SCALE, levels=LEVELS):
    """Ideal thresholds of a mid-rise quantizer, (2k - levels + 2)/(levels - 1) of full scale."""
    steps = levels - 1
    return numpy.array([(2 * k - steps + 1) / steps * full_scale for k in range(steps)])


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


def falling_edges(time, signal, level):
    """Times at which the signal falls through the level, interpolated between points."""
    return waves.rising_edges(time, -numpy.asarray(signal), -level)


def latch_pulses(time, lat, strobe, vdd):
    """Instants of each latch pulse: rise and fall of lat, and the start and middle of the strobe's fall.

    A pulse counts only if lat falls and the strobe falls after its rise. The strobe is p1d, which
    ends the bottom-plate drive and on whose fall the logic registers the decisions.
    """
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    time = numpy.asarray(time, dtype=float)
    rises = waves.rising_edges(time, lat, vdd / 2)
    falls = falling_edges(time, lat, vdd / 2)
    strobe_starts = falling_edges(time, strobe, 0.9 * vdd)
    strobe_middles = falling_edges(time, strobe, vdd / 2)
    pulses = []
    for rise in rises:
        after = [edges[edges > rise] for edges in (falls, strobe_starts, strobe_middles)]
        if any(len(edges) == 0 for edges in after):
            break
        pulses.append((rise, *(edges[0] for edges in after)))
    if len(pulses) < 2:
        raise ValueError("fewer than two whole latch pulses")
    return numpy.array(pulses)


def comparator_cycles(time, pulses, outl, outr, q, vdd):
    """Decision instant, latched changes and strobed decision of one comparator in each pulse.

    The StrongARM has decided when one output falls through vdd/2 (outl low sets q), and the decision is
    complete when q also holds it. A change is a crossing of q after that, up to the next pulse, or the
    StrongARM outputs reversing before lat falls. An undecided pulse takes lat's fall as its decision.
    Returns arrays of decision instants, change flags, undecided flags and decisions at the strobe.
    """
    time = numpy.asarray(time, dtype=float)
    outl, outr, q = (numpy.asarray(x, dtype=float) for x in (outl, outr, q))
    if not (outl.shape == outr.shape == q.shape == time.shape):
        raise ValueError("the comparator records and the time differ in length")
    crossings = numpy.sort(numpy.concatenate([waves.rising_edges(time, q, vdd / 2),
                                              falling_edges(time, q, vdd / 2)]))
    low = numpy.minimum(outl, outr) < vdd / 2
    decided, changed, undecided = [], [], []
    ends = numpy.append(pulses[1:, 0], time[-1])
    for (rise, fall, _, middle), end in zip(pulses, ends):
        inside = (time >= rise) & (time <= fall)
        first = numpy.nonzero(inside & low)[0]
        if len(first) == 0:
            decided.append(fall)
            changed.append(False)
            undecided.append(True)
            continue
        start = first[0]
        instant = time[start]
        value = outl[start] < outr[start]
        later = crossings[(crossings > rise) & (crossings <= end)]
        held = numpy.interp(rise, time, q) > vdd / 2
        if held != value:
            if len(later) == 0:
                decided.append(fall)
                changed.append(False)
                undecided.append(True)
                continue
            instant = max(instant, later[0])
            later = later[1:]
        sign = 1.0 if value else -1.0
        window = inside & (time > time[start])
        reversed_ = numpy.any(sign * (outr[window] - outl[window]) < -vdd / 2)
        decided.append(instant)
        changed.append(len(later) > 0 or bool(reversed_))
        undecided.append(False)
    strobed = (waves.sample(time, q, pulses[:, 3]) > vdd / 2).astype(int)
    return numpy.array(decided), numpy.array(changed), numpy.array(undecided), strobed


def decision_margin(pulses, decided):
    """Worst time from the slowest comparator's decision to the start of the strobe's fall.

    decided holds one row of decision instants for each comparator. Returns the margin and the pulse.
    """
    decided = numpy.atleast_2d(numpy.asarray(decided, dtype=float))
    if decided.shape[1] != len(pulses):
        raise ValueError("one decision instant is needed for each pulse")
    margin = pulses[:, 2] - decided.max(axis=0)
    worst = int(numpy.argmin(margin))
    return float(margin[worst]), worst


def group_levels(levels, resolution):
    """Label equal rows of levels (rounded to the resolution) with one integer each."""
    levels = numpy.atleast_2d(numpy.asarray(levels, dtype=float))
    if not resolution > 0 or not numpy.all(numpy.isfinite(levels)):
        raise ValueError("levels must be finite and the resolution positive")
    keys = numpy.round(levels / resolution).astype(int)
    _, labels = numpy.unique(keys, axis=1, return_inverse=True)
    return labels.ravel()


def threshold_errors(inputs, decisions, groups, ideal, step, margin=0.4):
    """Error of each threshold in every group of samples whose input range holds it.

    A threshold counts in a group when its ideal value lies at least margin steps inside the group's
    range; it must then be found there. Returns, for each threshold, the list of (group, error in
    steps) and the total count of misplaced decisions.
    """
    inputs = numpy.asarray(inputs, dtype=float)
    decisions = numpy.atleast_2d(numpy.asarray(decisions))
    groups = numpy.asarray(groups)
    if decisions.shape != (len(ideal), len(inputs)) or groups.shape != inputs.shape:
        raise ValueError("one decision row for each threshold and one group for each input are needed")
    if not step > 0:
        raise ValueError("the step must be positive")
    errors = [[] for _ in ideal]
    misplaced = 0
    for group in numpy.unique(groups):
        chosen = groups == group
        low, high = inputs[chosen].min(), inputs[chosen].max()
        for k, level in enumerate(ideal):
            if not (low + margin * step <= level <= high - margin * step):
                continue
            try:
                found, wrong = threshold(inputs[chosen], decisions[k][chosen])
            except ValueError as error:
                raise ValueError(f"threshold {k} in group {group}: {error}") from None
            errors[k].append((int(group), (found - level) / step))
            misplaced += wrong
    return errors, misplaced
