"""Model parameters from the block runs."""

import math

import numpy
from scipy import optimize

from sonde_tally import waves

ELEMENTS = 7
STEP_FS = 2 / 7


def ideal_thresholds():
    """Ideal thresholds at the sum w, (2j - 6)/7 of full scale."""
    return numpy.array([(2 * j - 6) / 7 for j in range(ELEMENTS)])


def _finite(values, what):
    array = numpy.asarray(values, dtype=float)
    if array.size == 0 or not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{what} must be finite numbers")
    return array


def bracket_threshold(inputs, decisions):
    """Level that best separates the 0 decisions below from the 1 decisions above.

    The decisions of a successive-approximation search close in on the threshold from both
    sides, so the answer is the midpoint of the tightest split, which may lie next to a single
    decision of either kind. Returns the level and the count of decisions on the wrong side.
    """
    inputs = _finite(inputs, "inputs")
    decisions = numpy.asarray(decisions)
    if inputs.ndim != 1 or inputs.shape != decisions.shape or len(inputs) < 2:
        raise ValueError("inputs and decisions must be equal one-dimensional arrays")
    if not numpy.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be 0 or 1")
    if numpy.all(decisions == decisions[0]):
        raise ValueError("the decisions never change, so the threshold lies outside the search")

    # Count the wrong decisions of every split between sorted levels
    order = numpy.argsort(inputs, kind="stable")
    level = inputs[order]
    ones = decisions[order].astype(int)
    ones_below = numpy.concatenate([[0], numpy.cumsum(ones)])
    zeros_above = numpy.concatenate([numpy.cumsum((1 - ones)[::-1])[::-1], [0]])
    errors = (ones_below + zeros_above)[1:-1]
    gaps = numpy.diff(level)

    # Take the fewest wrong decisions, then the narrowest gap
    best = numpy.flatnonzero(errors == errors.min())
    split = best[numpy.argmin(gaps[best])]
    if gaps[split] == 0:
        raise ValueError("equal levels were decided both ways")
    return 0.5 * (level[split] + level[split + 1]), int(errors[split])


def search_steps(decisions, first_step):
    """Step of each decision of a successive-approximation search that halves its step each time."""
    if not first_step > 0 or decisions < 1:
        raise ValueError("the search needs a positive first step and at least one decision")
    return first_step * 0.5 ** numpy.arange(decisions)


def search_levels(decisions, start, first_step):
    """Levels a successive-approximation search visits for the given decisions.

    After a 1 (input above the threshold) the next level is one step lower, after a 0 one step
    higher, and the step halves each time. Used to check the search that the deck ran.
    """
    decisions = numpy.asarray(decisions)
    steps = search_steps(len(decisions), first_step)
    levels = [float(start)]
    for decision, step in zip(decisions[:-1], steps[:-1]):
        if decision not in (0, 1):
            raise ValueError("decisions must be 0 or 1")
        levels.append(levels[-1] - step if decision else levels[-1] + step)
    return numpy.array(levels)


def threshold_errors(thresholds):
    """Error of each threshold against its ideal value, in steps of 2/7 of full scale."""
    thresholds = _finite(thresholds, "thresholds")
    if thresholds.shape != (ELEMENTS,):
        raise ValueError(f"{ELEMENTS} thresholds are needed")
    return (thresholds - ideal_thresholds()) / STEP_FS


def worst(values):
    """Index and signed value of the entry farthest from zero."""
    values = _finite(values, "values")
    index = int(numpy.argmax(numpy.abs(values)))
    return index, float(values[index])


def crossed_thresholds(thresholds):
    """Count the neighbouring thresholds that are not in rising order."""
    thresholds = _finite(thresholds, "thresholds")
    return int(numpy.count_nonzero(numpy.diff(thresholds) <= 0))


def phase_windows(time, p2d, p2, vdd):
    """Integration windows: each rise of p2d at vdd/2 up to the next fall of p2 at vdd/2."""
    time = _finite(time, "time")
    rises = waves.rising_edges(time, numpy.asarray(p2d, dtype=float), vdd / 2)
    falls = waves.rising_edges(time, -numpy.asarray(p2, dtype=float), -vdd / 2)
    windows = [(rise, falls[falls > rise][0]) for rise in rises if numpy.any(falls > rise)]
    if not windows:
        raise ValueError("no rise of p2d is followed by a fall of p2")
    return numpy.array(windows)


def _window(time, value, start, end):
    time = _finite(time, "time")
    value = _finite(value, "values")
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and values must be equal one-dimensional arrays")
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("time runs backwards")
    if not (time[0] <= start < end <= time[-1]):
        raise ValueError("the window lies outside the waveform")
    return time, value


def settling_tau(time, value, start, end, before, fraction=0.5):
    """Time constant of the exponential settling of a step in the window start to end.

    before is the level the step starts from. The fit takes the points after the remaining
    error has fallen below fraction of the step for good, and leaves the final level free,
    so that the finite gain and a slow tail do not bend it. Returns the time constant.
    """
    time, value = _window(time, value, start, end)
    inside = (time >= start) & (time <= end)
    t, y = time[inside], value[inside]
    final = y[-1]
    step = final - before
    if step == 0:
        raise ValueError("the window holds no step")

    # Start the fit where the error stays below the fraction
    outside = numpy.abs(y - final) > fraction * abs(step)
    first = numpy.nonzero(outside)[0][-1] + 1 if outside.any() else 0
    t, y = t[first:], y[first:]
    if len(t) < 8:
        raise ValueError("too few points after the step has settled halfway")

    # Fit final + amplitude exp(-(t - t0)/tau)
    t0 = t[0]
    guess_tau = max((t[-1] - t0) / 10, 1e-12)
    try:
        fitted, _ = optimize.curve_fit(lambda x, level, amplitude, tau: level + amplitude * numpy.exp(-(x - t0) / tau),
                                       t, y, p0=(final, y[0] - final, guess_tau), maxfev=5000)
    except (RuntimeError, optimize.OptimizeWarning) as error:
        raise ValueError(f"the settling does not fit an exponential: {error}") from None
    tau = float(fitted[2])
    if not (math.isfinite(tau) and 0 < tau < 10 * (end - start)):
        raise ValueError(f"the fitted time constant {tau!r} is not a settling")
    return tau


def slew_rate(time, value, start, end, before, span=5e-9, low=0.1, high=0.9):
    """Fastest rate of change over span seconds while a step goes from low to high of its way.

    before is the level the step starts from. The band leaves out the switch feedthrough at
    the start of the window and the settling at its end. Returns volts a second, positive.
    """
    time, value = _window(time, value, start, end)
    if not (0 <= low < high <= 1) or not span > 0:
        raise ValueError("the band must lie within 0 to 1 and the span must be positive")
    grid = numpy.arange(start, end, span / 10)
    level = numpy.interp(grid, time, value)
    step = level[-1] - before
    if step == 0:
        raise ValueError("the window holds no step")
    way = (level - before) / step
    rate = (level[10:] - level[:-10]) / span * numpy.sign(step)
    inside = (way[:-10] >= low) & (way[10:] <= high)
    if not inside.any():
        raise ValueError("the step never passes through the band")
    return float(rate[inside].max())


def slowest(rates):
    """The lowest of several slew rates, which must all be positive."""
    rates = _finite(rates, "slew rates")
    if rates.ndim != 1 or numpy.any(rates <= 0):
        raise ValueError("slew rates must be positive")
    return float(rates.min())


def capacitance(current, freq_hz, drive):
    """Capacitance that carries the imaginary current for an AC drive of the given amplitude."""
    current = _finite(current, "current")
    if not freq_hz > 0 or not drive > 0:
        raise ValueError("frequency and drive must be positive")
    return numpy.abs(current) / (2 * math.pi * freq_hz * drive)


def loop_gains(dac_positive, dac_negative, ci_positive, ci_negative, cs2, ci2):
    """a1 from the DAC and Ci units and a2 from int2's capacitors, each the mean of both sides.

    dac_positive and dac_negative hold the seven units of each side; cs2 and ci2 hold both sides.
    Returns a1, a2 and the units, each the mean of its two sides.
    """
    positive = _finite(dac_positive, "DAC units")
    negative = _finite(dac_negative, "DAC units")
    if positive.shape != (ELEMENTS,) or negative.shape != (ELEMENTS,):
        raise ValueError(f"{ELEMENTS} DAC units a side are needed")
    cs2 = _finite(cs2, "Cs2")
    ci2 = _finite(ci2, "Ci2")
    ci = _finite([ci_positive, ci_negative], "Ci")
    if cs2.shape != (2,) or ci2.shape != (2,):
        raise ValueError("Cs2 and Ci2 need both sides")
    if numpy.any(ci <= 0) or numpy.any(ci2 <= 0) or numpy.any(positive <= 0) or numpy.any(negative <= 0):
        raise ValueError("capacitances must be positive")
    a1 = 0.5 * (positive.sum() / ci[0] + negative.sum() / ci[1])
    a2 = float(numpy.mean(cs2 / ci2))
    return float(a1), a2, 0.5 * (positive + negative)


def mismatch_state(header):
    """Whether a signoff header switches mismatch on, read from its MC_MM_SWITCH line."""
    found = [line.split("=", 1)[1].strip() for line in header.splitlines()
             if line.replace(" ", "").lower().startswith(".parammc_mm_switch=")]
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise ValueError("the header sets MC_MM_SWITCH not exactly once to 0 or 1")
    return found[0] == "1"


def levels(codes):
    """Output level (2k - 7)/7 of each code k, in units of full scale."""
    codes = numpy.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or not numpy.issubdtype(codes.dtype, numpy.integer):
        raise ValueError("codes must be a one-dimensional integer array")
    if numpy.any((codes < 0) | (codes > ELEMENTS)):
        raise ValueError(f"codes must lie from 0 to {ELEMENTS}")
    return (2 * codes - ELEMENTS) / ELEMENTS
