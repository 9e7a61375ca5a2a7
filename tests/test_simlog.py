# Icarus bench log tests

import pytest

from sonde_tally import simlog

LOG = """logic: every word from every pointer, DWA on and off
logic failures: 17
logic done
"""


def test_reads_counts():
    print("simlog: reading a finished bench's count")
    assert simlog.figures(LOG, "logic", ["failures"]) == {"failures": 17}


def test_unfinished_bench_fails():
    print("simlog: a bench without its done line")
    with pytest.raises(RuntimeError, match="did not finish"):
        simlog.figures(LOG.replace("logic done\n", ""), "logic", ["failures"])


def test_garbled_or_repeated_count_fails():
    print("simlog: garbled, missing and repeated counts")
    with pytest.raises(RuntimeError, match="not a count"):
        simlog.figures(LOG.replace("failures: 17", "failures: x7"), "logic", ["failures"])
    with pytest.raises(RuntimeError, match="0 lines"):
        simlog.figures(LOG, "logic", ["unknown_outputs"])
    with pytest.raises(RuntimeError, match="2 lines"):
        simlog.figures(LOG + "logic failures: 0\n", "logic", ["failures"])
