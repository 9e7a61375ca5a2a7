"""Run times read from a sign-off build folder."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import run_times  # noqa: E402


def make_run(root, relative, marker, start, seconds):
    folder = root / relative
    folder.mkdir(parents=True)
    first, last = folder / marker, folder / "run.log"
    first.write_text("* deck\n")
    last.write_text("done\n")
    os.utime(first, (start, start))
    os.utime(last, (start + seconds, start + seconds))


def test_summary_groups_runs_by_bench(tmp_path):
    print("building a sign-off folder with two convert runs, one wake run and one fault run")
    make_run(tmp_path, "sonde_tally/spec/convert/tt_dcin_0.0", "command.log", 1000, 540)
    make_run(tmp_path, "sonde_tally/spec/convert/slow_dcin_0.0", "command.log", 1000, 600)
    make_run(tmp_path, "sonde_tally/spec/wake/tt_sleep_us_0", "run.sp", 2000, 120)
    make_run(tmp_path, "ota/faults/short/spec/ota_ac/fast", "run.sp", 3000, 6)
    rows = run_times.summary(tmp_path)
    assert rows["sonde_tally/convert"] == (2, 600, 1140)
    assert rows["sonde_tally/wake"] == (1, 120, 120)
    assert rows["ota/fault ota_ac"] == (1, 6, 6)


def test_empty_folder_is_an_error(tmp_path):
    print("reading an empty sign-off folder")
    with pytest.raises(ValueError, match="no simulation runs"):
        run_times.summary(tmp_path)


def test_main_fails_on_a_missing_folder(tmp_path, capsys):
    print("running the script on a folder that does not exist")
    sys.argv = ["run_times.py", str(tmp_path / "missing")]
    assert run_times.main() == 1
    assert "no simulation runs" in capsys.readouterr().err


def test_longest_run_does_not_depend_on_folder_order(tmp_path):
    print("building two benches whose longest run comes first in one and last in the other")
    make_run(tmp_path, "sonde_tally/spec/clock/fast", "run.sp", 1000, 30)
    make_run(tmp_path, "sonde_tally/spec/clock/slow", "run.sp", 1000, 90)
    make_run(tmp_path, "sonde_tally/spec/sleep/fast", "run.sp", 1000, 90)
    make_run(tmp_path, "sonde_tally/spec/sleep/slow", "run.sp", 1000, 30)
    rows = run_times.summary(tmp_path)
    assert rows["sonde_tally/clock"] == (2, 90, 120)
    assert rows["sonde_tally/sleep"] == (2, 90, 120)
