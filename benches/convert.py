# Whole-modulator conversion bench

import os
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sonde_tally import deck, meancode, waves  # noqa: E402

PRE_ROLL = 10
MEASURED = 256
RELEASE_NS = 2000
CLOCK_NS = 976.5625

DECK = """* sonde-tally conversion at dcin = {dcin}
.include "{header}"
.include "{netlist}"
{core}
.param tclk={clock}n dcin={dcin} max_step=1.5n
.include "{pins}"
Vpd pd_source 0 pwl(0 {{vdd}} {release}n {{vdd}} {release_end}n 0)

Xdut INP INN VREFP VREFN VCM CLK PD DWA_EN D0 D1 D2 VDDA 0 sonde_tally

.option method=gear
.tran 1n {stop}n 0 1.5n
.save v(xdut.xcore.p2d) v(D0) v(D1) v(D2) {thermometer}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata convert.dat v(xdut.xcore.p2d) v(D0) v(D1) v(D2) {thermometer}
quit
.endc
.end
"""


def main():
    setting = deck.environment()
    dcin = float(os.environ.get("SIGNOFF_DCIN", "0"))
    vdd = float(setting["vdd"])
    folder = Path(setting["dir"])
    thermometer = " ".join(f"v(xdut.th{i})" for i in range(7))
    stop = RELEASE_NS + (PRE_ROLL + MEASURED + 1.5) * CLOCK_NS

    # Write the deck
    print(f"convert: corner {setting['corner']}, dcin {dcin:+.3f} of full scale, {PRE_ROLL} + {MEASURED} cycles", flush=True)
    text = DECK.format(dcin=dcin, header=setting["header"], netlist=setting["netlist"],
                       core=deck.inline(deck.ROOT / "netlists/sonde_tally.spice"), clock=CLOCK_NS,
                       pins=deck.ROOT / "benches/pins.inc", release=RELEASE_NS, release_end=RELEASE_NS + 2,
                       stop=f"{stop:.0f}", thermometer=thermometer)
    (folder / "convert.sp").write_text(text)

    # Simulate
    started = time.monotonic()
    deck.run(folder / "convert.sp", folder / "convert.log")
    print(f"convert: ngspice took {time.monotonic() - started:.0f} s", flush=True)

    # Sample the code at each p2d rise after release
    names = ["xdut.xcore.p2d", "d0", "d1", "d2"] + [f"xdut.th{i}" for i in range(7)]
    wave = waves.read_wrdata(folder / "convert.dat", names)
    edges = waves.rising_edges(wave["time"], wave["xdut.xcore.p2d"], vdd / 2)
    edges = edges[edges > RELEASE_NS * 1e-9]
    if len(edges) < PRE_ROLL + MEASURED:
        raise SystemExit(f"error: only {len(edges)} conversions after release, {PRE_ROLL + MEASURED} needed")
    instants = edges[:PRE_ROLL + MEASURED]
    bits = [waves.sample(wave["time"], wave[name], instants) > vdd / 2 for name in ("d0", "d1", "d2")]
    codes = bits[0] * 1 + bits[1] * 2 + bits[2] * 4
    levels = [waves.sample(wave["time"], wave[f"xdut.th{i}"], instants) for i in range(7)]
    unresolved = meancode.count_unresolved(numpy.concatenate(levels), vdd)
    error = meancode.error_pct_fs(codes, dcin, skip=PRE_ROLL, take=MEASURED)
    mean = meancode.mean_level(codes, skip=PRE_ROLL, take=MEASURED)

    # Report
    (folder / "codes.txt").write_text(" ".join(str(code) for code in codes) + "\n")
    print(f"mean_level = {mean:.6f}")
    print(f"error_pct_fs = {error:.4f}")
    print(f"unresolved_decisions = {unresolved}")
    print("note: figures from the schematic, whole modulator on transistors with the DWA logic cosimulated")


if __name__ == "__main__":
    main()
