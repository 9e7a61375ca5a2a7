"""Merging the parallel fingers of an extracted netlist."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_extracted  # noqa: E402

NETLIST = """* ota, extracted by Magic
.subckt amp inp out VDDA VSSA
X0 out inp VSSA VSSA sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=1
X1 VSSA inp out VSSA sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=4 w=2 l=1
X2 out inp VSSA VSSA sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=4 l=1
X3 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 ad=9 pd=9 as=9 ps=9 w=2 l=1
X4 out VDDA
+ sky130_fd_pr__cap_mim_m3_1 l=8 w=8
Cw0 out VSSA 1e-15
.ends amp
"""


def test_parallel_fingers_merge_and_dummies_drop():
    print("merging two fingers drawn in opposite directions, a wider device and a dummy")
    text, read, kept, dropped = merge_extracted.merge(NETLIST)
    assert (read, kept, dropped) == (5, 3, 1)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    finger = next(line for line in lines if "w=2" in line)
    assert finger.split()[1:5] == ["VSSA", "inp", "out", "VSSA"]
    assert finger.split()[-2:] == ["mult=2", "m=2"]
    assert "ad=2" in finger and "as=1" in finger
    assert any("w=4" in line and "m=" not in line and "mult=" not in line for line in lines)
    assert any("cap_mim" in line for line in lines)
    assert "Cw0 out VSSA 1e-15" in text and text.rstrip().endswith(".ends amp")


def test_unparsed_parameter_is_an_error():
    print("reading a device line with a bare word after its model")
    with pytest.raises(ValueError, match="unparsed parameter"):
        merge_extracted.merge("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 stray\n")


def test_merged_multiplier_counts_fingers_given_with_mult():
    print("merging a finger given with mult=2 m=1 and one given alone")
    text, _, kept, _ = merge_extracted.merge(".subckt pair a b c d\n"
                                             "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 mult=2 m=1\n"
                                             "X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends pair\n")
    assert kept == 1
    device = next(line for line in text.splitlines() if line.startswith("X"))
    assert device.split()[-2:] == ["mult=3", "m=3"]
