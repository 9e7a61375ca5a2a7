# Waveform reading and edge sampling tests

import numpy
import pytest

from sonde_tally import waves


def write(path, text):
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    print("waves: wrdata columns by name")
    path = write(tmp_path / "a.dat", " time v(xdut.p2d) v(d0)\n0 0 1.8\n1e-9 1.8 0\n2e-9 0 1.8\n")
    wave = waves.read_wrdata(path, ["xdut.p2d", "d0"])
    assert list(wave["d0"]) == [1.8, 0, 1.8]


def test_missing_truncated_garbled_raise(tmp_path):
    print("waves: missing, truncated and garbled files raise")
    with pytest.raises(ValueError):
        waves.read_wrdata(tmp_path / "none.dat", ["d0"])
    with pytest.raises(ValueError):
        waves.read_wrdata(write(tmp_path / "b.dat", " time v(d0)\n0 1\n"), ["d0"])
    with pytest.raises(ValueError):
        waves.read_wrdata(write(tmp_path / "c.dat", " time v(d0)\n0 1\n1e-9 x\n"), ["d0"])
    with pytest.raises(ValueError):
        waves.read_wrdata(write(tmp_path / "d.dat", " time v(d0)\n0 1\n1e-9 2\n"), ["d1"])
    with pytest.raises(ValueError):
        waves.read_wrdata(write(tmp_path / "e.dat", " time v(d0)\n0 1\n1e-9 nan\n"), ["d0"])


def test_rising_edges_interpolate():
    print("waves: rising edges only, interpolated")
    time = numpy.array([0, 1, 2, 3, 4, 5.0])
    signal = numpy.array([0, 2, 2, 0, 0, 1.0])
    assert list(waves.rising_edges(time, signal, 1.0)) == pytest.approx([0.5, 5.0])
    assert list(waves.rising_edges(time, -signal, -1.0)) == pytest.approx([2.5])


def test_sample_outside_raises():
    print("waves: sampling outside the record raises")
    time = numpy.array([0, 1, 2.0])
    assert waves.sample(time, time * 2, [0.5])[0] == pytest.approx(1.0)
    with pytest.raises(ValueError):
        waves.sample(time, time, [3.0])
