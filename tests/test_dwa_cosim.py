"""DWA logic cosimulated in ngspice, from the smoke deck."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = "netlists/dwa_logic.spice"
DECK = ROOT / "tests" / "cases" / "dwa_cosim_smoke.sp"


def test_dwa_cosim_smoke(tmp_path):
    assert shutil.which("ngspice"), "ngspice not found"
    library = ROOT / "build" / "dwa_cosim.so"
    assert library.is_file(), "build/dwa_cosim.so is missing, run make cosim"

    # Substitute the project root, which signoff does for its own decks
    print("substituting $ROOT in the DWA netlist")
    logic = tmp_path / "dwa_logic.spice"
    logic.write_text((ROOT / LOGIC).read_text().replace("$ROOT", str(ROOT)))
    deck_text = DECK.read_text()
    assert f".include {LOGIC}" in deck_text
    deck = tmp_path / "smoke.sp"
    deck.write_text(deck_text.replace(f".include {LOGIC}", f".include {logic}"))

    print("running the smoke deck")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "failed to load" not in log, log
    figures = {name: float(value) for name, value in
               re.findall(r"^dwa_smoke_(\w+) = (\S+)$", log, re.M)}
    print(figures)
    for line in log.splitlines():
        if line.startswith("mismatch"):
            print(line)
    assert set(figures) == {"checks", "errors", "undefined"}, log
    assert figures["checks"] == 34
    assert figures["errors"] == 0
    assert figures["undefined"] == 0
