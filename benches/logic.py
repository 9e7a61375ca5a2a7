# DWA logic bench

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sonde_tally import simlog  # noqa: E402

RTL = ROOT / "rtl" / "dwa.sv"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout.splitlines()
    print(f"logic: {version[0] if version else 'iverilog gave no version'}", flush=True)

    # Run the reference bench and the reset from unknown state on the RTL
    values = simlog.simulate(folder, "dwa_bench", [ROOT / "benches" / "dwa_bench.sv", RTL], "logic", ["failures"])
    values.update(simlog.simulate(folder, "dwa_reset", [ROOT / "benches" / "dwa_reset.sv", RTL], "reset",
                                  ["unknown_outputs"]))

    # Print the figures for the rows
    print(f"failures = {values['failures']}")
    print(f"unknown_outputs = {values['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"logic: error: {error}", file=sys.stderr)
        sys.exit(1)
