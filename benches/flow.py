# DWA logic flow reports

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sonde_tally import flow_reports, simlog  # noqa: E402

WORK = ROOT / "build" / "flow"
REPORTS = WORK / "reports" / "sky130hd" / "dwa" / "base"
LOGS = WORK / "logs" / "sky130hd" / "dwa" / "base"
RESULTS = WORK / "results" / "sky130hd" / "dwa" / "base"
CELLS = Path(os.environ.get("PDK_ROOT", "/nokit")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
INPUTS = ["rtl/dwa.sv", "flow/config.mk", "flow/dwa.sdc", "flow/post_cts.tcl", "flow/corners.tcl"]


def main():
    corners = REPORTS / "dwa_corners.rpt"
    route_log = LOGS / "5_2_route.log"
    drc_report = REPORTS / "5_route_drc.rpt"

    # Refuse reports older than the flow's inputs
    for path in (corners, route_log, drc_report):
        if not path.is_file():
            raise RuntimeError(f"{path.relative_to(ROOT)} is missing; run make flow")
    for name in INPUTS:
        if (ROOT / name).stat().st_mtime > corners.stat().st_mtime:
            raise RuntimeError(f"{name} is newer than the flow's reports; run make flow")

    # Read the slacks and the violations
    print(f"flow: reading {corners.relative_to(ROOT)}", flush=True)
    text = corners.read_text()
    figures = flow_reports.corner_slacks(text)
    electrical = flow_reports.electrical_violations(text)
    print(f"flow: reading {route_log.relative_to(ROOT)} and {drc_report.relative_to(ROOT)}", flush=True)
    routing = flow_reports.route_violations(route_log.read_text(), drc_report.read_text())
    for name, value in {**electrical, **routing}.items():
        print(f"flow: {name} violations {value}")

    # Run the logic bench and the reset on the routed netlist, with the kit's functional cell models
    folder = Path(os.environ.get("SIGNOFF_DIR", WORK))
    cells = [CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"]
    netlist = RESULTS / "6_final.v"
    defines = ["FUNCTIONAL", "UNIT_DELAY=#0.1"]
    gates = simlog.simulate(folder, "dwa_bench", [ROOT / "benches" / "dwa_bench.sv", netlist, *cells], "logic",
                            ["failures"], defines)
    gates.update(simlog.simulate(folder, "dwa_reset", [ROOT / "benches" / "dwa_reset.sv", netlist, *cells], "reset",
                                 ["unknown_outputs"], defines))

    # Print the figures for the rows
    for corner in flow_reports.CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {sum(electrical.values()) + sum(routing.values())}")
    print(f"gate_failures = {gates['failures']}")
    print(f"gate_unknown_outputs = {gates['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError, subprocess.CalledProcessError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
