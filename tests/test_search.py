# Threshold search tests

import numpy
import pytest

from search_reference import ideal_search
from sonde_tally import model_blocks, search

STEP = model_blocks.STEP_FS
VDD = 1.8
FULL_SCALE = 0.8

# Instants of each made-up cycle in ns after the clock's rise, as the clock generator gives them at tt
P1D_RISE, LAT_RISE, P1D_FALL, LAT_FALL = 25.0, 492.0, 495.0, 498.0


def write_record(path, comparators, thresholds, flip=None, hang=None, unlatched=None, tie=None, upset=None):
    """A search record as the deck writes it, from ideal searches of the given thresholds (volts at w).

    flip = (comparator, decision) inverts that decision while the levels follow the true search,
    hang leaves that decision's StrongARM at mid-rail, and unlatched makes the latch hold the other decision.
    tie lets both StrongARM outputs fall below mid-rail together, the losing side first, before they split.
    upset = (comparator, decision, ns) inverts the held latch from that time in the cycle to the next decision.
    """
    cycles = search.FIRST_CYCLE + len(comparators) * search.DECISIONS
    stop = search.cycle_start(cycles - 1) + search.STOP_AFTER
    edges = []
    for n in range(cycles):
        base = search.cycle_start(n)
        edges += [base + offset + delta for offset in (P1D_RISE, LAT_RISE, P1D_FALL, LAT_FALL)
                  for delta in (-0.5, 0.0, 0.5, 1.0)]
    time = numpy.unique(numpy.concatenate([numpy.arange(0, stop, 5.0), edges, [stop]]))
    names = search.probes(comparators)
    columns = {name: numpy.zeros_like(time) for name in names}
    columns.update({"up": numpy.full_like(time, 0.9), "un": numpy.full_like(time, 0.9),
                    "vrefp": numpy.full_like(time, 1.3), "vrefn": numpy.full_like(time, 0.5)})
    for k in comparators:
        columns[f"xquant.xc{k}.outl"][:] = VDD
        columns[f"xquant.xc{k}.outr"][:] = VDD

    # Phases of every cycle
    for n in range(cycles):
        base = search.cycle_start(n)
        columns["lat"][(time >= base + LAT_RISE) & (time < base + LAT_FALL)] = VDD
        columns["p1d"][(time >= base + P1D_RISE) & (time < base + P1D_FALL)] = VDD

    # Levels and decisions of each search
    for index, (k, threshold) in enumerate(zip(comparators, thresholds)):
        center = model_blocks.ideal_thresholds()[k] * FULL_SCALE
        levels, answers = ideal_search(threshold, center, search.steps(FULL_SCALE)[0], search.DECISIONS)
        for i, (level, answer) in enumerate(zip(levels, answers)):
            base = search.cycle_start(search.FIRST_CYCLE + index * search.DECISIONS + i)
            cycle = (time >= base - 200) & (time < base + search.PERIOD_NS - 200)
            columns["up"][cycle] = 0.9 + level / 2
            columns["un"][cycle] = 0.9 - level / 2
            if flip == (k, i):
                answer = 1 - answer
            decided = (time >= base + LAT_RISE + 0.5) & (time < base + LAT_FALL)
            if hang == (k, i):
                columns[f"xquant.xc{k}.outl"][decided] = VDD / 2
                columns[f"xquant.xc{k}.outr"][decided] = VDD / 2
                continue
            columns[f"xquant.xc{k}.outl" if answer else f"xquant.xc{k}.outr"][decided] = 0.0
            if tie == (k, i):
                common = (time >= base + LAT_RISE + 0.5) & (time < base + LAT_RISE + 1.0)
                columns[f"xquant.xc{k}.outl"][common] = 0.47 * VDD if answer else 0.46 * VDD
                columns[f"xquant.xc{k}.outr"][common] = 0.46 * VDD if answer else 0.47 * VDD
            held = 1 - answer if unlatched == (k, i) else answer
            columns[f"th{k}"][time >= base + LAT_RISE + 0.5] = VDD * held
    # Upset a held latch
    if upset is not None:
        k, i, when = upset
        base = search.cycle_start(search.FIRST_CYCLE + comparators.index(k) * search.DECISIONS + i)
        held = (time >= base + when) & (time < base + search.PERIOD_NS + LAT_RISE + 0.5)
        columns[f"th{k}"][held] = VDD - columns[f"th{k}"][held]
    table = numpy.column_stack([time * 1e-9] + [columns[name] for name in names])
    header = " ".join(["time"] + [f"v({name})" for name in names])
    numpy.savetxt(path, table, header=header, comments="")


def test_search_span_and_resolution():
    print("search: 8 decisions from a 2-step first step span over +-3.9 steps and end within 1/64 step")
    size = search.steps(FULL_SCALE) / (STEP * FULL_SCALE)
    assert len(size) == search.DECISIONS
    assert size[0] == pytest.approx(2.0)
    assert size[:-1].sum() >= 2.0
    assert search.RESOLUTION_STEPS <= 1 / 64


@pytest.mark.parametrize("offset", [-3.9, -2.0, -0.37, 0.0, 0.011, 0.5, 1.96, 3.9])
def test_search_finds_threshold_within_resolution(offset):
    print(f"search: a threshold {offset:+.3f} step from its ideal value is found within 1/64 step")
    first = search.FIRST_STEP_STEPS * STEP
    levels, answers = ideal_search(offset * STEP, 0.0, first, search.DECISIONS)
    assert numpy.allclose(model_blocks.search_levels(answers, 0.0, first), levels)
    found, wrong = model_blocks.bracket_threshold(levels, answers)
    assert wrong == 0
    assert abs(found / STEP - offset) <= search.RESOLUTION_STEPS + 1e-12


def test_search_outside_span_is_refused():
    print("search: a threshold 4.1 steps off never changes the decisions and is refused")
    first = search.FIRST_STEP_STEPS * STEP
    levels, answers = ideal_search(4.1 * STEP, 0.0, first, search.DECISIONS)
    with pytest.raises(ValueError, match="never change"):
        model_blocks.bracket_threshold(levels, answers)


def test_old_search_grid():
    print("search: the old 5-decision search from a 1-step first step moves a threshold only in 1/8 steps")
    moves = set()
    for offset in numpy.linspace(-1.8, 1.8, 721):
        levels, answers = ideal_search(offset, 0.0, 1.0, 5)
        found, _ = model_blocks.bracket_threshold(levels, answers)
        moves.add(round(found * 16))
    assert all(move % 2 == 1 for move in moves)


def test_record_known_answer(tmp_path):
    print("search: a record of ideal searches of comparators 2 and 5 gives back each threshold within 1/64 step")
    comparators = [2, 5]
    thresholds = (model_blocks.ideal_thresholds()[comparators] + numpy.array([0.31, -1.2]) * STEP) * FULL_SCALE
    write_record(tmp_path / "search.dat", comparators, thresholds)
    found, misplaced, changes, full_scale = search.read_search(tmp_path / "search.dat", comparators, VDD,
                                                               FULL_SCALE)
    assert numpy.allclose(found, thresholds, atol=search.RESOLUTION_STEPS * STEP * FULL_SCALE)
    assert (misplaced, changes) == (0, 0)
    assert full_scale == pytest.approx(FULL_SCALE)
    errors = search.errors_in_steps(found, comparators, full_scale)
    assert numpy.allclose(errors, [0.31, -1.2], atol=search.RESOLUTION_STEPS)


@pytest.mark.parametrize("fault, match", [
    ({"flip": (6, 3)}, "search levels"),
    ({"hang": (6, 5)}, "unresolved"),
    ({"unlatched": (6, 2)}, "another decision"),
    ({"upset": (6, 4, 600.0)}, "before the pump"),
])
def test_record_faults_refused(tmp_path, fault, match):
    print(f"search: a record with {', '.join(fault)} is refused")
    thresholds = [model_blocks.ideal_thresholds()[6] * FULL_SCALE + 0.02]
    write_record(tmp_path / "search.dat", [6], thresholds, **fault)
    with pytest.raises(ValueError, match=match):
        search.read_search(tmp_path / "search.dat", [6], VDD, FULL_SCALE)


def test_record_near_tie(tmp_path):
    print("search: a StrongARM whose outputs fall below mid-rail together before they split still decides")
    thresholds = [model_blocks.ideal_thresholds()[6] * FULL_SCALE + 0.013]
    write_record(tmp_path / "search.dat", [6], thresholds, tie=(6, 7))
    found, misplaced, _, _ = search.read_search(tmp_path / "search.dat", [6], VDD, FULL_SCALE)
    assert abs(found[0] - thresholds[0]) <= search.RESOLUTION_STEPS * STEP * FULL_SCALE
    assert misplaced == 0


def test_record_upset_after_pump(tmp_path):
    print("search: a held latch that flips after the pump took its decision is counted, and the threshold stands")
    thresholds = [model_blocks.ideal_thresholds()[6] * FULL_SCALE - 0.031]
    write_record(tmp_path / "search.dat", [6], thresholds, upset=(6, 5, 993.0))
    found, misplaced, changes, _ = search.read_search(tmp_path / "search.dat", [6], VDD, FULL_SCALE)
    assert abs(found[0] - thresholds[0]) <= search.RESOLUTION_STEPS * STEP * FULL_SCALE
    assert (misplaced, changes) == (0, 1)


def test_record_missing_column_or_pulse(tmp_path, monkeypatch):
    print("search: a record that lacks a column, or a search with a pulse too few, is refused")
    thresholds = [model_blocks.ideal_thresholds()[6] * FULL_SCALE]
    write_record(tmp_path / "search.dat", [6], thresholds)
    text = (tmp_path / "search.dat").read_text()
    (tmp_path / "short.dat").write_text(text.replace("v(th6)", "v(other)"))
    with pytest.raises(ValueError, match="no column"):
        search.read_search(tmp_path / "short.dat", [6], VDD, FULL_SCALE)
    monkeypatch.setattr(search, "DECISIONS", search.DECISIONS + 1)
    with pytest.raises(ValueError, match="latch pulses"):
        search.read_search(tmp_path / "search.dat", [6], VDD, FULL_SCALE)


def test_deck_names_and_comparators(tmp_path):
    print("search: the deck holds one pump a comparator searched, and refuses a comparator out of range")
    setting = {"header": "header.spice", "netlist": "cells.spice", "vdd": "1.8"}
    path = search.write_deck(setting, tmp_path, [6], FULL_SCALE, nominal=True, name="offset")
    text = path.read_text()
    assert text.count("Bpump") == 1 and "wrdata offset_nominal.dat" in text
    assert "alterparam MC_MM_SWITCH=0" in text
    with pytest.raises(ValueError):
        search.write_deck(setting, tmp_path, [7], FULL_SCALE, nominal=False)
