"""Mean output code of the modulator."""

import math
from pathlib import Path

import numpy as np

LEVELS = 8
RESOLVED_FRACTION = 0.1


class StreamError(ValueError):
    """A code or sample stream that cannot be measured."""


def _check_window(skip, take):
    for name, value in (("skip", skip), ("take", take)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise StreamError(f"{name} must be an integer, got {value!r}")
    if skip < 0:
        raise StreamError(f"skip must not be negative, got {skip}")
    if take < 1:
        raise StreamError(f"take must be at least 1, got {take}")


def _as_numbers(values, what):
    if values is None:
        raise StreamError(f"no {what} stream")
    if isinstance(values, (str, bytes)):
        raise StreamError(f"{what} stream is text, not numbers")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise StreamError(f"{what} stream holds a value that is not a number") from error
    if array.ndim != 1:
        raise StreamError(f"{what} stream must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise StreamError(f"{what} stream is empty")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise StreamError(f"{what} stream holds {bad.size} values that are not finite, first at {bad[0]}")
    return array


def check_codes(codes):
    """Return the codes as integers, or raise on a garbled stream."""
    array = _as_numbers(codes, "code")
    bad = np.flatnonzero(array != np.round(array))
    if bad.size:
        raise StreamError(f"code {array[bad[0]]!r} at {bad[0]} is not an integer")
    bad = np.flatnonzero((array < 0) | (array > LEVELS - 1))
    if bad.size:
        raise StreamError(f"code {array[bad[0]]:g} at {bad[0]} is outside 0 to {LEVELS - 1}")
    return array.astype(int)


def window(codes, skip, take):
    """Return the measured window of a code stream, skip cycles in."""
    _check_window(skip, take)
    array = check_codes(codes)
    if array.size < skip + take:
        raise StreamError(f"stream has {array.size} codes, the window needs {skip + take}")
    return array[skip:skip + take]


def levels(codes):
    """Output level of each code in units of full scale."""
    array = check_codes(codes)
    return (2.0 * array - (LEVELS - 1)) / (LEVELS - 1)


def mean_level(codes, skip, take):
    """Mean output level over the window, in units of full scale."""
    return float(np.mean(levels(window(codes, skip, take))))


def error_pct_fs(codes, dcin, skip, take):
    """Error of the mean level against the ideal input, in percent of full scale."""
    if isinstance(dcin, bool) or not isinstance(dcin, (int, float, np.floating, np.integer)):
        raise StreamError(f"dcin must be a number, got {dcin!r}")
    if not math.isfinite(dcin):
        raise StreamError(f"dcin must be finite, got {dcin!r}")
    return 100.0 * abs(mean_level(codes, skip, take) - float(dcin))


def count_unresolved(samples, vdd):
    """Count comparator samples that are not within 10% of the supply from a rail."""
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float, np.floating, np.integer)):
        raise StreamError(f"vdd must be a number, got {vdd!r}")
    if not math.isfinite(vdd) or vdd <= 0:
        raise StreamError(f"vdd must be positive, got {vdd!r}")
    array = _as_numbers(samples, "sample")
    low = array <= RESOLVED_FRACTION * vdd
    high = array >= (1.0 - RESOLVED_FRACTION) * vdd
    return int(np.count_nonzero(~(low | high)))


def read_codes(path):
    """Read one code a line from a text file, or raise."""
    path = Path(path)
    if not path.is_file():
        raise StreamError(f"code file {path} is missing")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        try:
            values.append(float(text))
        except ValueError as error:
            raise StreamError(f"{path}:{number} is not a number: {text!r}") from error
    return check_codes(values)


def pack_bits(records):
    """Pack equal-length 0/1 records, least significant first, into one integer per sample."""
    if not records:
        raise StreamError("no bit records to pack")
    arrays = [_as_numbers(record, "bit") for record in records]
    if len({array.size for array in arrays}) != 1:
        raise StreamError("bit records differ in length")
    for array in arrays:
        if np.any((array != 0) & (array != 1)):
            raise StreamError("a bit record holds a value other than 0 or 1")
    return sum(array.astype(int) << i for i, array in enumerate(arrays))


def ones_count(words):
    """Number of ones in each packed word."""
    array = check_words(words)
    return np.array([bin(int(word)).count("1") for word in array], dtype=int)


def check_words(words):
    array = _as_numbers(words, "word")
    if np.any((array < 0) | (array != np.round(array))):
        raise StreamError("a packed word is not a whole number of at least 0")
    return array.astype(int)


def count_code_mismatches(selects, selects_early, selects_late, code_pins, registered):
    """Count cycles whose selects move during the integration, or whose selects, D and the
    registered thermometer do not count the same code."""
    words = [check_words(values) for values in (selects, selects_early, selects_late, code_pins, registered)]
    if len({array.size for array in words}) != 1:
        raise StreamError("select, code and thermometer streams differ in length")
    selects, early, late, pins, held = words
    code = ones_count(selects)
    disagree = (selects != early) | (selects != late) | (code != pins) | (code != ones_count(held))
    return int(np.count_nonzero(disagree))
