"""Peak SNDR, dynamic range and overload level of the model bench's sweep."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parents[1] / "benches/model.py")
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)


def test_sweep_figures_of_an_ideal_curve():
    print("reading the peak, the dynamic range and the overload level of a made-up sweep")
    rows = [(level, level + 95.0) for level in (-90, -80, -70, -60, -50, -40, -30, -20, -12, -9, -6)]
    rows += [(-4, 88.0), (-3, 87.0), (-2, 80.0), (-1, 60.0), (0, 40.0)]
    peak, peak_level, dynamic_range, overload = BENCH.sweep_figures(rows)
    assert (peak, peak_level) == (89.0, -6.0)
    assert dynamic_range == pytest.approx(95.0)
    assert overload == -2.0


def test_sweep_without_overload_and_without_a_linear_part():
    print("reporting no overload within the sweep, and refusing a sweep with no linear part")
    rows = [(-40, 50.0), (-20, 70.0), (0, 88.0)]
    assert BENCH.sweep_figures(rows)[3] is None
    with pytest.raises(ValueError):
        BENCH.sweep_figures([(-3, 85.0), (0, 86.0)])
