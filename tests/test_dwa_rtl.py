"""DWA RTL against the reference model in Icarus."""

import random
import re
import shutil
import subprocess
from pathlib import Path

from dwa_reference import DwaReference, ELEMENTS

ROOT = Path(__file__).resolve().parents[1]
CYCLES = 600
SEED = 20240607


def make_vectors(cycles, seed):
    rng = random.Random(seed)
    model = DwaReference()
    rows = []
    pd_left = 2
    en_left = 0
    for _ in range(cycles):
        # Draw power-down and DWA_EN runs
        if pd_left == 0 and rng.random() < 0.03:
            pd_left = rng.randint(1, 3)
        pd = 1 if pd_left > 0 else 0
        pd_left = max(pd_left - 1, 0)
        if en_left == 0 and rng.random() < 0.05:
            en_left = rng.randint(1, 6)
        dwa_en = 0 if en_left > 0 else 1
        en_left = max(en_left - 1, 0)

        # Draw a thermometer code, some with bubbles
        if rng.random() < 0.7:
            therm = (1 << rng.randint(0, ELEMENTS)) - 1
        else:
            therm = rng.randrange(128)

        before = model.outputs(pd)
        model.strobe_fall(therm, dwa_en, pd)
        after = model.outputs(pd)
        model.p1_rise(pd)
        last = model.outputs(pd)
        rows.append((pd, dwa_en, therm,
                     before["sel"], before["d"], before["held"], before["preset"],
                     after["sel"], after["d"], after["held"], after["preset"], last["preset"]))
    return rows


def test_reference_rotation():
    print("checking the reference model by hand")
    model = DwaReference()
    model.strobe_fall(0b0000111, 1, 0)
    assert model.sel == 0b0000111 and model.d == 3 and model.pointer == 3
    model.strobe_fall(0b0011111, 1, 0)
    assert model.sel == 0b1111001 and model.held == 0b0011111
    assert model.pointer == 1
    model.strobe_fall(0b1111011, 0, 0)
    assert model.sel == 0b0111111 and model.pointer == 0
    assert model.outputs(1)["sel"] == 0 and model.outputs(0)["preset"] == 1


def test_dwa_rtl_against_reference(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"

    print(f"writing {CYCLES} random cycles, seed {SEED}")
    rows = make_vectors(CYCLES, SEED)
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("".join(" ".join(str(x) for x in row) + "\n" for row in rows))

    print("compiling dwa.sv with Icarus")
    binary = tmp_path / "dwa_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(ROOT / "tests" / "dwa_tb.sv"), str(ROOT / "rtl" / "dwa.sv")],
                   check=True)

    print("running the vector bench")
    run = subprocess.run(["vvp", "-n", str(binary), f"+vectors={vectors}"],
                         capture_output=True, text=True, check=True)
    print(run.stdout)
    figures = dict(re.findall(r"^dwa_tb (\w+) = (\d+)$", run.stdout, re.M))
    assert set(figures) == {"cycles", "checks", "errors"}, run.stdout
    assert int(figures["cycles"]) == CYCLES
    assert int(figures["checks"]) == 3 * CYCLES
    assert int(figures["errors"]) == 0
