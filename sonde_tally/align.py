"""Code records of the transistors and the model, lined up."""

import numpy


def _codes(values, what):
    array = numpy.asarray(values)
    if array.ndim != 1 or array.size == 0 or not numpy.issubdtype(array.dtype, numpy.integer):
        raise ValueError(f"{what} must be a one-dimensional integer record")
    return array


def pulses_after(rises, falls, start):
    """Each rise after start with the first fall that follows it, as (rise, fall) rows."""
    rises = numpy.asarray(rises, dtype=float)
    falls = numpy.asarray(falls, dtype=float)
    rows = [(rise, falls[falls > rise][0]) for rise in rises[rises > start] if numpy.any(falls > rise)]
    return numpy.array(rows, dtype=float).reshape(-1, 2)


def first_after(instants, start):
    """The first instant after start."""
    instants = numpy.asarray(instants, dtype=float)
    later = instants[instants > start]
    if later.size == 0:
        raise ValueError(f"no instant after {start!r}")
    return float(later.min())


def same_codes(transistor, model, lag, start, count):
    """Count of the transistor's codes start to start + count that equal the model's lag cycles earlier.

    A positive lag means that the transistor record runs behind the model's.
    """
    transistor = _codes(transistor, "the transistor record")
    model = _codes(model, "the model record")
    if start < 0 or count < 1 or start + count > transistor.size:
        raise ValueError(f"codes {start} to {start + count} lie outside the transistor record of {transistor.size}")
    if start - lag < 0 or start - lag + count > model.size:
        raise ValueError(f"a lag of {lag} takes codes outside the model record of {model.size}")
    window = transistor[start:start + count]
    shifted = model[start - lag:start - lag + count]
    return int(numpy.count_nonzero(window == shifted))


def best_lag(transistor, model, start, count, span):
    """Lag from -span to span with the most equal codes, and that count; the smallest lag wins a tie."""
    if span < 0:
        raise ValueError("the span must not be negative")
    lags = sorted(range(-span, span + 1), key=abs)
    counts = {lag: same_codes(transistor, model, lag, start, count) for lag in lags}
    lag = max(lags, key=lambda value: counts[value])
    return lag, counts[lag]


def first_difference(transistor, model):
    """Index of the first code where the two records differ, or the shorter length if none does."""
    transistor = _codes(transistor, "the transistor record")
    model = _codes(model, "the model record")
    length = min(transistor.size, model.size)
    differ = numpy.flatnonzero(transistor[:length] != model[:length])
    return int(differ[0]) if differ.size else length
