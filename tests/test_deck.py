# ngspice log measure tests

import pytest

from sonde_tally import deck

LOG = """
y1_high             =  1.234000e-01 at=  3.0e-06
y1_low              =  -2.5e-02 at=  4.0e-06
y2_high             =  failed
"""


def test_reads_measures():
    print("deck: reading measures from a log")
    values = deck.measures(LOG, ["y1_high", "y1_low"])
    assert values == {"y1_high": pytest.approx(0.1234), "y1_low": pytest.approx(-0.025)}


def test_failed_or_missing_measure_raises():
    print("deck: failed and missing measures")
    with pytest.raises(RuntimeError, match="failed"):
        deck.measures(LOG, ["y2_high"])
    with pytest.raises(RuntimeError, match="no measure"):
        deck.measures(LOG, ["y2_low"])
