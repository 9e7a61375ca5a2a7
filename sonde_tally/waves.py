"""Waveform files and edge sampling."""

import re
from pathlib import Path

import numpy


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ValueError(f"{path}: no waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = numpy.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: unreadable waveform data ({error})") from None
    if len(data) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    if data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not numpy.all(numpy.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    columns = {_plain(name): data[:, i] for i, name in enumerate(header)}
    missing = [name for name in ["time", *names] if _plain(name) not in columns]
    if missing:
        raise ValueError(f"{path}: no column for {', '.join(missing)}")
    return {name: columns[_plain(name)] for name in ["time", *names]}


def _plain(name):
    return re.sub(r"^v\((.*)\)$", r"\1", name.strip().lower())


def rising_edges(time, signal, level):
    """Times at which the signal rises through the level, interpolated between points."""
    above = signal >= level
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, instants):
    """Values of the signal at the given instants, linearly interpolated."""
    instants = numpy.asarray(instants, dtype=float)
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("a sampling instant lies outside the waveform")
    return numpy.interp(instants, time, signal)
