# Conversion row reading tests

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "convert_rows.py"


def run(tmp_path, text):
    log = tmp_path / "sim.log"
    log.write_text(text)
    pending = tmp_path / "pending"
    pending.write_text("sonde_tally:spec:model_agreement   the model is not built\n")
    return subprocess.run([sys.executable, str(SCRIPT), str(log), str(pending)], capture_output=True, text=True)


def test_met_and_pending_rows_pass(tmp_path):
    print("convert_rows: a met row and an unmeasured pending row")
    done = run(tmp_path, "row convert_tt, met on the schematic: 0.2 %FS\n"
                         "row model_agreement, not measured: 1 of 1 runs gave no value\n")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "model_agreement not measured yet" in done.stdout


def test_missed_or_unlisted_rows_fail(tmp_path):
    print("convert_rows: a missed row, an unmeasured row off the pending list, no rows")
    assert run(tmp_path, "row convert_tt, missed on the schematic: 2.1 %FS\n").returncode != 0
    assert run(tmp_path, "row convert_tt, not measured: no value\n").returncode != 0
    assert run(tmp_path, "ngspice crashed\n").returncode != 0


def test_missing_log_fails(tmp_path):
    print("convert_rows: a missing log")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.log")], capture_output=True, text=True)
    assert done.returncode != 0
