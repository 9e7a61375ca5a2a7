"""StrongARM regeneration against the simulator's time step, from the short deck."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "comparator_regeneration.sp"
VDD = 1.8


def test_comparator_regeneration(tmp_path):
    assert shutil.which("ngspice"), "ngspice not found"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert (ROOT / "build" / "comparator.spice").is_file(), "build/comparator.spice is missing, run make netlists"

    # Run the deck at three longest steps
    print("running the regeneration deck at steps of 0.4 ns, 0.1 ns and 5 ps")
    deck = tmp_path / "regeneration.sp"
    deck.write_text(DECK.read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"]))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    values = {name: [float(v) for v in re.findall(rf"^{name}\s+=\s+(\S+)", log, re.M)]
              for name in ("q_at_16n", "outl_at_16n", "outr_at_16n")}
    steps = re.findall(r"^regeneration_step (\S+)$", log, re.M)
    assert steps == ["0.4n", "0.1n", "0.005n"] and all(len(v) == 3 for v in values.values()), log

    # Report each step, then hold the finest one to the right decision
    for index, step in enumerate(steps):
        q, outl, outr = (values[name][index] for name in ("q_at_16n", "outl_at_16n", "outr_at_16n"))
        print(f"step {step}: q {q:.3f} V, outl {outl:.3f} V, outr {outr:.3f} V")
    assert values["q_at_16n"][2] > 0.9 * VDD
    assert values["outl_at_16n"][2] < 0.1 * VDD < 0.9 * VDD < values["outr_at_16n"][2]
