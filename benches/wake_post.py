# Wake settling from the wake deck's waveforms

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sonde_tally import settle, waves  # noqa: E402

TOLERANCE = 0.01
FINAL_SPAN = 4e-6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = (folder / "run.log").read_text(errors="replace")
    found = re.search(r"(?m)^release_s[ \t]*=[ \t]*(\S+)", log)
    if not found:
        raise SystemExit("error: the wake deck printed no release time")
    release = float(found[1])
    names = ["xdut.xcore.p2", "xdut.xcore.y1p", "xdut.xcore.y1n", "xdut.xcore.y2p", "xdut.xcore.y2n",
             "xdut.xcore.xbias.rtop", "xdut.xcore.xbias.rbot", "xdut.xcore.xbias.su"]
    wave = waves.read_wrdata(folder / "wake.dat", names)
    time = wave["time"]

    # Bias current as the voltage across the constant-gm resistor
    across = wave["xdut.xcore.xbias.rtop"] - wave["xdut.xcore.xbias.rbot"]
    bias = settle.settle_time(time, across, release, TOLERANCE, FINAL_SPAN)

    # Output common mode, sampled at the end of each integration phase
    ends = waves.rising_edges(time, -wave["xdut.xcore.p2"], -vdd / 2)
    ends = ends[(ends > release - 1e-6) & (ends < time[-1])]
    figures = {"bias_settle_us": bias * 1e6}

    # Take the bias start-up gate at the end, which must have fallen once the core runs
    figures["kick_gate_pct"] = 100.0 * wave["xdut.xcore.xbias.su"][-1] / vdd
    for stage in ("1", "2"):
        common = (wave[f"xdut.xcore.y{stage}p"] + wave[f"xdut.xcore.y{stage}n"]) / 2
        held = waves.sample(time, common, ends - 5e-9)
        figures[f"cm{stage}_settle_us"] = settle.settle_time(ends, held, release, TOLERANCE, FINAL_SPAN) * 1e6
        figures[f"cm{stage}_final_v"] = held[-4:].mean()

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
