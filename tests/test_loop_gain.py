"""Loop bench's injection combination on a loop with a known return ratio."""

import re
import shutil
import subprocess

import pytest

from sonde_tally.deck import ROOT

BENCH = ROOT / "benches" / "loop.sp"
CASE = ROOT / "tests" / "cases" / "loop_known.sp"
NAMES = ("voltage_ratio", "current_ratio", "return_ratio")


def combination(text):
    """The define lines of a loop deck's control section; raise unless each function is there once."""
    found = re.findall(r"(?m)^\s*(define\s+(\w+)\s*\(.*)$", text)
    names = [name for _, name in found]
    missing = [name for name in NAMES if names.count(name) != 1]
    if missing:
        raise ValueError(f"the deck defines {', '.join(missing)} not exactly once")
    return "\n".join(line.strip() for line, _ in found)


def run_known_loop(tmp_path, lines):
    """Worst relative error and DC return ratio of the combination on the known loop."""
    deck = tmp_path / "loop_known.sp"
    deck.write_text(CASE.read_text().replace("COMBINATION", lines))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    values = {}
    for name in ("worst_error", "dc_ratio"):
        found = re.search(rf"(?m)^{name} = (\S+)$", log)
        assert found, f"ngspice printed no {name}:\n{log}"
        values[name] = float(found[1])
    return values


def test_bench_combination_gives_known_return_ratio(tmp_path):
    assert shutil.which("ngspice"), "ngspice not found"

    # Take the combination from the bench
    print(f"loop: reading the combination from {BENCH.relative_to(ROOT)}")
    lines = combination(BENCH.read_text())

    # Run it on the one-pole loop, whose return ratio is 33.3 at DC
    print("loop: running the combination on the known one-pole loop")
    values = run_known_loop(tmp_path, lines)
    print(f"loop: worst relative error {values['worst_error']:.3g}, DC return ratio {values['dc_ratio']:.6g}")
    assert values["worst_error"] < 1e-9
    assert values["dc_ratio"] == pytest.approx(1e-3 / 2 * 1 / (1 / 100e3 + 1 / 200e3), rel=1e-5)


def test_swapped_current_sign_is_caught(tmp_path):
    assert shutil.which("ngspice"), "ngspice not found"

    # Swap the sign of the probe current in the bench's combination
    print("loop: running the combination with the probe current's sign swapped")
    lines = combination(BENCH.read_text())
    swapped = lines.replace("-(1 + ig)/ig", "-(1 - ig)/ig")
    assert swapped != lines, "the bench's current ratio is not written as -(1 + ig)/ig"
    values = run_known_loop(tmp_path, swapped)
    print(f"loop: worst relative error {values['worst_error']:.3g}")
    assert values["worst_error"] > 1.0


def test_missing_or_garbled_combination_fails():
    print("loop: a deck without the combination, and one with a function twice")
    text = BENCH.read_text()
    with pytest.raises(ValueError, match="current_ratio"):
        combination(re.sub(r"(?m)^define current_ratio.*$", "", text))
    with pytest.raises(ValueError, match="return_ratio"):
        combination(text + "\ndefine return_ratio(tv, ti) tv\n")
