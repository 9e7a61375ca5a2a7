"""Settling time of sampled and continuous waveforms."""

import numpy


def settle_time(time, value, start, tolerance, final_span):
    """Time from start until the value stays within tolerance (a fraction) of its final value.

    The final value is the mean over the last final_span seconds. The answer is the first
    instant after the last one outside the band, so a waveform that is inside the band only
    at its end reports that end. A sampled waveform may begin after start.
    """
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 3:
        raise ValueError("settle_time needs matching one-dimensional time and value arrays")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise ValueError("settle_time got a non-finite sample")
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("settle_time needs time that never runs backwards")
    if not start < time[-1] - final_span:
        raise ValueError("the start lies inside the final span or after the waveform")
    final = value[time >= time[-1] - final_span].mean()
    if final == 0:
        raise ValueError("a final value of zero has no relative band")
    after = time >= start
    outside = numpy.abs(value[after] - final) > tolerance * abs(final)
    if not outside.any():
        return 0.0
    last = numpy.nonzero(outside)[0][-1]
    if last + 1 >= after.sum():
        raise ValueError("the waveform never settles inside the band")
    return time[after][last + 1] - start
