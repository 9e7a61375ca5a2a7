"""DWA logic cosimulated in ngspice, from the smoke deck."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from dwa_reference import DwaReference

ROOT = Path(__file__).resolve().parents[1]
LOGIC = "netlists/dwa_logic.spice"
DECK = ROOT / "tests" / "cases" / "dwa_cosim_smoke.sp"
VDD = 1.8
CYCLES = 17
P1_RISE = 0.101e-6
STROBE_FALL = 0.561e-6
BEFORE = 0.55e-6
AFTER = 0.59e-6


def sources(text):
    """Piecewise-linear sources of the deck, by node."""
    found = {}
    for match in re.finditer(r"(?im)^V\w+\s+(\w+)\s+0\s+pwl\(([^)]*)\)", text):
        numbers = [float(value.rstrip("u")) * 1e-6 for value in match[2].split()]
        found[match[1].lower()] = list(zip(numbers[0::2], [value * 1e6 for value in numbers[1::2]]))
    return found


def level(points, time):
    """Logic level of a piecewise-linear source at a time, read at mid-supply."""
    value = points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            value = v0 + (v1 - v0) * (time - t0) / (t1 - t0)
            break
        if time > t1:
            value = v1
    return 1 if value > VDD / 2 else 0


def word(outputs):
    return outputs["sel"] + 128 * outputs["d"] + 1024 * outputs["preset"] + 2048 * outputs["preset_n"]


def expected_words(text):
    """Words before and after each strobe fall, from the reference model."""
    wave = sources(text)
    assert {"pd", "dwa_en", *(f"th{i}" for i in range(7))} <= set(wave), sorted(wave)
    model = DwaReference()
    changes = sorted({t for t, _ in wave["pd"]})
    words = []
    for cycle in range(CYCLES):
        base = cycle * 1e-6
        events = [(base + P1_RISE, "p1"), (base + BEFORE, "before"), (base + STROBE_FALL, "strobe"),
                  (base + AFTER, "after")]
        events += [(t, "pd") for t in changes if base <= t < base + 1e-6]
        sample = {}
        for time, kind in sorted(events):
            pd = level(wave["pd"], time)
            if kind == "pd":
                model.outputs(pd)
            elif kind == "p1":
                model.p1_rise(pd)
            elif kind == "strobe":
                therm = sum(level(wave[f"th{i}"], time) << i for i in range(7))
                model.strobe_fall(therm, level(wave["dwa_en"], time), pd)
            else:
                sample[kind] = word(model.outputs(pd))
        words.append((sample["before"], sample["after"]))
    return words


def test_reference_words_move():
    print("checking that the smoke stimulus exercises the pointer")
    words = expected_words(DECK.read_text())
    selects = {after % 128 for _, after in words}
    assert len(words) == CYCLES
    assert len(selects) >= 8, selects
    assert any(before != after for before, after in words)


def test_dwa_cosim_smoke(tmp_path):
    assert shutil.which("ngspice"), "ngspice not found"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    library = ROOT / "build" / "dwa_cosim.so"
    assert library.is_file(), "build/dwa_cosim.so is missing, run make cosim"

    # Substitute the project and kit roots, which signoff does for its own decks
    print("substituting $ROOT and $PDK_ROOT in the smoke deck")
    logic = tmp_path / "dwa_logic.spice"
    logic.write_text((ROOT / LOGIC).read_text().replace("$ROOT", str(ROOT)))
    deck_text = DECK.read_text()
    assert f".include {LOGIC}" in deck_text
    deck = tmp_path / "smoke.sp"
    deck.write_text(deck_text.replace(f".include {LOGIC}", f".include {logic}")
                    .replace("$PDK_ROOT", os.environ["PDK_ROOT"]))

    print("running the smoke deck")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "failed to load" not in log, log
    printed = [(int(a), int(float(b)), int(float(c))) for a, b, c in
               re.findall(r"^dwa_smoke_word (\d+) (\S+) (\S+)$", log, re.M)]
    undefined = re.findall(r"^dwa_smoke_undefined = (\S+)$", log, re.M)
    assert len(printed) == CYCLES and len(undefined) == 1, log

    # Compare with the reference model
    expected = expected_words(deck_text)
    errors = 0
    for (cycle, before, after), (want_before, want_after) in zip(printed, expected):
        if (before, after) != (want_before, want_after):
            errors += 1
            print(f"mismatch cycle {cycle}: words {before} {after}, expected {want_before} {want_after}")
    print(f"{CYCLES} cycles compared, {errors} mismatched, {undefined[0]} undefined samples")
    assert errors == 0
    assert float(undefined[0]) == 0
