# Gate-level netlist to SPICE tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gates_to_spice  # noqa: E402

KIT = """* kit
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a X VNB sky130_fd_pr__nfet_01v8 w=1 l=1
X1 VPWR a X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1
.ends
.subckt sky130_fd_sc_hd__dfrtn_1 CLK_N D RESET_B VGND VNB VPB VPWR Q
X0 VGND D Q VNB sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR
X0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
"""

LEF = """MACRO sky130_fd_sc_hd__buf_1
  PIN A
    DIRECTION INPUT ;
  END A
  PIN X
    ANTENNADIFFAREA 0.5 ;
    DIRECTION OUTPUT ;
  END X
END sky130_fd_sc_hd__buf_1
MACRO sky130_fd_sc_hd__dfrtn_1
  PIN Q
    DIRECTION OUTPUT ;
  END Q
END sky130_fd_sc_hd__dfrtn_1
"""

PORTS = """module dwa (p1, strobe, pd, dwa_en, therm, sel, d, held, preset, preset_n);
 input p1;
 input strobe;
 input pd;
 input dwa_en;
 input [6:0] therm;
 output [6:0] sel;
 output [2:0] d;
 output [6:0] held;
 output preset;
 output preset_n;
 wire _001_;
"""

BODY = """ sky130_fd_sc_hd__buf_1 input1 (.A(therm[3]),
    .X(_001_));
 sky130_fd_sc_hd__dfrtn_1 \\sel[2]$_DFF_NP0_  (.CLK_N(strobe),
    .D(_001_),
    .RESET_B(pd),
    .Q(_002_));
"""

ASSIGNS = """ assign sel[0] = _002_;
"""

DEF = """COMPONENTS 5 ;
    - input1 sky130_fd_sc_hd__buf_1 + PLACED ( 0 0 ) N ;
    - sel_reg sky130_fd_sc_hd__dfrtn_1 + PLACED ( 0 0 ) N ;
    - FILLER_1 sky130_fd_sc_hd__fill_1 + PLACED ( 0 0 ) N ;
    - FILLER_2 sky130_fd_sc_hd__fill_1 + PLACED ( 0 0 ) N ;
    - DECAP_1 sky130_fd_sc_hd__decap_3 + PLACED ( 0 0 ) N ;
END COMPONENTS
"""


def test_known_netlist():
    print("gates_to_spice: a two-cell netlist with a fill and a decap")
    text, cells, transistors = gates_to_spice.convert(PORTS + BODY + ASSIGNS + "endmodule\n", KIT, LEF, DEF)
    lines = text.splitlines()
    assert ".subckt dwa_logic " + " ".join(gates_to_spice.PORTS) in lines
    assert "Xinput1 th3 VSSA VSSA VDDA VDDA n_001_ sky130_fd_sc_hd__buf_1" in lines
    assert "Xsel_2___DFF_NP0_ strobe n_001_ pd VSSA VSSA VDDA VDDA sel0 sky130_fd_sc_hd__dfrtn_1" in lines
    assert "Xphysical_sky130_fd_sc_hd__decap_3_0 VSSA VSSA VDDA VDDA sky130_fd_sc_hd__decap_3" in lines
    assert "* 2 x sky130_fd_sc_hd__fill_1, no transistors" in lines
    assert (cells, transistors) == (3, 4)


def test_unconnected_output_gets_its_own_node():
    print("gates_to_spice: an open output")
    body = BODY.replace("    .Q(_002_));", "    .Q());")
    text, _, _ = gates_to_spice.convert(PORTS + body + "endmodule\n", KIT, LEF, DEF)
    assert "pd VSSA VSSA VDDA VDDA open1 sky130_fd_sc_hd__dfrtn_1" in text


def test_broken_netlists_fail():
    print("gates_to_spice: unknown cell, open input, missing port, count mismatch, garbled line")
    good = PORTS + BODY + ASSIGNS + "endmodule\n"
    with pytest.raises(ValueError, match="not in the kit"):
        gates_to_spice.convert(good.replace("buf_1 input1", "buf_9 input1"), KIT, LEF, DEF)
    with pytest.raises(ValueError, match="not connected"):
        gates_to_spice.convert(good.replace(".A(therm[3])", ".A()"), KIT, LEF, DEF)
    with pytest.raises(ValueError, match="constant"):
        gates_to_spice.convert(good.replace("assign sel[0] = _002_", "assign d[1] = 1'b0"), KIT, LEF, DEF)
    with pytest.raises(ValueError, match="lacks the ports"):
        gates_to_spice.convert(good.replace(" output preset_n;\n", "").replace("preset, preset_n", "preset"),
                               KIT, LEF, DEF)
    with pytest.raises(ValueError, match="placed"):
        gates_to_spice.convert(good, KIT, LEF, DEF.replace("    - input1 sky130_fd_sc_hd__buf_1 + PLACED ( 0 0 ) N ;\n", ""))
    with pytest.raises(ValueError, match="unreadable"):
        gates_to_spice.convert(good.replace("endmodule", "sky130_fd_sc_hd__buf_1 ( ;\nendmodule"), KIT, LEF, DEF)
