"""Datasheet results from a sign-off folder."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def test_worst_is_nearest_the_limit_in_both_orders():
    print("picking the worst of two values under a max and under a min, in both orders")
    upper = {"name": "noise", "figure": "noise.x", "max": 40.0}
    lower = {"name": "gain", "figure": "ota_ac.x", "min": 60.0}
    pairs = [("tt", 20.0), ("fast", 30.0)]
    assert datasheet.worst(upper, pairs) == ("fast", 30.0)
    assert datasheet.worst(upper, pairs[::-1]) == ("fast", 30.0)
    assert datasheet.worst(lower, pairs) == ("tt", 20.0)
    assert datasheet.worst(lower, pairs[::-1]) == ("tt", 20.0)


def test_worst_of_a_window_takes_the_tighter_side():
    print("picking the worst of a row with both limits")
    window = {"name": "quantizer_gain", "figure": "quantizer.gain", "min": 0.8, "max": 1.2}
    pairs = [("slow", 0.85), ("fast", 1.1)]
    assert datasheet.worst(window, pairs) == ("slow", 0.85)
    assert datasheet.worst(window, pairs[::-1]) == ("slow", 0.85)


def test_status_marks_pending_and_missed_rows():
    print("judging met, missed, pending and unmeasured rows")
    row = {"name": "sndr", "figure": "model.sndr_db", "min": 76.0}
    assert datasheet.status(row, ("tt", 80.0), {}) == "met"
    assert datasheet.status(row, ("tt", 70.0), {}) == "missed"
    assert datasheet.status(row, ("tt", 70.0), {"sndr": "reason"}) == "open, missed"
    assert datasheet.status(row, None, {"sndr": "reason"}) == "open, not measured"


def test_values_are_grouped_by_row(tmp_path):
    print("reading a values file with two rows")
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "noise,tt,18.6,uVrms,schematic\nnoise,fast,25.6,uVrms,schematic\nsndr,tt,80,dB,schematic\n")
    values = datasheet.read_values(path)
    assert values["noise"] == [("tt", 18.6), ("fast", 25.6)]
    assert values["sndr"] == [("tt", 80.0)]


@pytest.mark.parametrize("text", [HEADER + "noise,tt,abc,uVrms,schematic\n",
                                  HEADER + "noise,tt,nan,uVrms,schematic\n",
                                  "name,value\nnoise,1\n"])
def test_garbled_values_fail(tmp_path, text):
    print("reading a garbled values file")
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_missing_values_file_fails(tmp_path):
    print("reading a folder without values.csv")
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


def test_block_is_replaced_between_its_markers():
    print("replacing a generated block")
    text = "a\n" + datasheet.BEGIN.format(name="results") + "\nold\n" + datasheet.END.format(name="results") + "\nb\n"
    result = datasheet.replace_block(text, "results", "new")
    assert "old" not in result and "new" in result and result.startswith("a\n") and result.endswith("b\n")
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.replace_block("no markers", "results", "new")


def test_pending_rows_are_read_by_name(tmp_path):
    print("reading pending rows of the specification")
    path = tmp_path / "pending"
    path.write_text("sonde_tally:spec:sndr   not built\nrun_time   no margin\n")
    assert datasheet.read_pending(path) == {"sndr": "not built"}


def test_open_table_lists_every_pending_row(tmp_path):
    print("listing the pending rows")
    path = tmp_path / "pending"
    path.write_text("sonde_tally:spec:sndr   not built\nrun_time   no margin\n")
    table = datasheet.open_table(path)
    assert "| sndr | not built |" in table and "| run_time | no margin |" in table
    path.write_text("")
    assert datasheet.open_table(path) == "Nothing is open."


def test_typical_takes_tt_without_mismatch(tmp_path):
    print("taking the typical figure from tt runs and ignoring samples and other corners")
    row = {"name": "convert", "figure": "convert.error_pct_fs", "max": 1.0}
    pairs = [("tt dcin=-0.7", 0.2), ("tt dcin=0.7", 0.4), ("tt dcin=0.0 sample 2", 0.9), ("slow dcin=0.7", 0.8)]
    assert datasheet.typical(row, pairs, tmp_path) == 0.4


def test_typical_of_a_sampled_row_reads_the_nominal_log(tmp_path):
    print("reading a sampled row's typical figure from the bench's tt log")
    row = {"name": "sndr", "figure": "model.sndr_db", "min": 76.0}
    (tmp_path / "model/tt").mkdir(parents=True)
    (tmp_path / "model/tt/command.log").write_text("model: corner tt\nsndr_db = 86.25\n")
    assert datasheet.typical(row, [("tt sample 1", 84.0)], tmp_path) == 86.25
    assert datasheet.typical(row, [("tt sample 1", 84.0)], tmp_path / "none") is None


def test_samples_table_lists_each_sample_and_missing_runs():
    print("listing SNDR with DWA on and off and SFDR for each sample")
    values = {"sndr": [("tt sample 1", 84.5), ("slow sample 2", 85.0)],
              "sndr_dwa_off": [("tt sample 1", 82.0)],
              "sfdr": [("tt sample 1", 95.0), ("slow sample 2", 97.0)]}
    table = datasheet.samples_table(values).splitlines()
    assert table[2] == "| tt sample 1 | 84.50 | 82.00 | 95.00 |"
    assert table[3] == "| slow sample 2 | 85.00 | not run | 97.00 |"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.samples_table({})
