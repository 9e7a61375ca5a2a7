# Whole-modulator conversion bench

import dataclasses
import os
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sonde_tally import deck, meancode, model, waves  # noqa: E402

PRE_ROLL = 10
MEASURED = 256
RELEASE_NS = 2000
CLOCK_NS = 976.5625
MAX_STEP_NS = 20
FULL_SCALE = 0.8

DECK = """* sonde-tally conversion at dcin = {dcin}
.include "{header}"
.include "{netlist}"
{core}
.param tclk={clock}n dcin={dcin}
.include "{pins}"
Vpd pd_source 0 pwl(0 {{vdd}} {release}n {{vdd}} {release_end}n 0)

Xdut INP INN VREFP VREFN VCM CLK PD DWA_EN D0 D1 D2 VDDA 0 sonde_tally

* Skip the evaluation of a device whose terminal voltages and current have moved by less than
* reltol since its last one (bypass), which cut a run by a fifth. doc/failures.md compares the
* figures with and without it.
.option method=gear klu bypass=1
.tran 1n {stop}n 0 {max_step}n
.save {probes} v(xdut.xcore.y1p) v(xdut.xcore.y1n) v(xdut.xcore.y2p) v(xdut.xcore.y2n)
.control
set num_threads=1
* Keep trtol at its default, which any XSPICE device would otherwise cut to 1
set xtrtol=7
run
let y1 = v(xdut.xcore.y1p) - v(xdut.xcore.y1n)
let y2 = v(xdut.xcore.y2p) - v(xdut.xcore.y2n)
meas tran y1_high max y1 from={window}n to={stop}n
meas tran y1_low min y1 from={window}n to={stop}n
meas tran y2_high max y2 from={window}n to={stop}n
meas tran y2_low min y2 from={window}n to={stop}n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata convert.dat {probes}
quit
.endc
.end
"""


def time_average(time, value):
    """Average of a waveform over its time span, by the trapezoid rule."""
    return float(numpy.trapezoid(value, time) / (time[-1] - time[0]))


def main():
    setting = deck.environment()
    dcin = float(os.environ.get("SIGNOFF_DCIN", "0"))
    vdd = float(setting["vdd"])
    folder = Path(setting["dir"])
    thermometer = [f"xdut.th{i}" for i in range(7)]
    held = [f"xdut.xlogic.held{i}" for i in range(7)]
    selects = [f"xdut.sel{i}" for i in range(7)]
    codes = ["d0", "d1", "d2"]
    pins = ["vrefp", "vrefn", "inp", "inn"]
    names = ["xdut.xcore.p2d", "xdut.p1d", "xdut.xcore.sump", "xdut.xcore.sumn", *codes, *thermometer, *held, *selects,
             *pins]
    stop = RELEASE_NS + (PRE_ROLL + MEASURED + 1.5) * CLOCK_NS
    window = RELEASE_NS + PRE_ROLL * CLOCK_NS

    # Write the deck
    print(f"convert: corner {setting['corner']}, dcin {dcin:+.3f} of full scale, {PRE_ROLL} + {MEASURED} cycles", flush=True)
    text = DECK.format(dcin=dcin, header=setting["header"], netlist=setting["netlist"],
                       core=deck.inline(deck.ROOT / "netlists/sonde_tally.spice"), clock=CLOCK_NS,
                       pins=deck.ROOT / "benches/pins.inc", release=RELEASE_NS, release_end=RELEASE_NS + 2,
                       stop=f"{stop:.0f}", window=f"{window:.0f}", max_step=MAX_STEP_NS,
                       probes=" ".join(f"v({name})" for name in names))
    (folder / "convert.sp").write_text(text)

    # Simulate
    started = time.monotonic()
    log = deck.run(folder / "convert.sp", folder / "convert.log")
    print(f"convert: ngspice took {time.monotonic() - started:.0f} s", flush=True)
    swings = deck.measures(log, ["y1_high", "y1_low", "y2_high", "y2_low"])

    # Sample every record in the middle of each p2d pulse, when the DAC integrates
    wave = waves.read_wrdata(folder / "convert.dat", names)
    clock = wave["time"]
    rises = waves.rising_edges(clock, wave["xdut.xcore.p2d"], vdd / 2)
    falls = waves.rising_edges(clock, -wave["xdut.xcore.p2d"], -vdd / 2)
    rises = rises[rises > RELEASE_NS * 1e-9]
    pulses = [(rise, falls[falls > rise][0]) for rise in rises if numpy.any(falls > rise)]
    if len(pulses) < PRE_ROLL + MEASURED:
        raise SystemExit(f"error: only {len(pulses)} conversions after release, {PRE_ROLL + MEASURED} needed")
    pulses = numpy.array(pulses[:PRE_ROLL + MEASURED])
    middle = pulses.mean(axis=1)
    early, late = pulses[:, 0] + 1e-9, pulses[:, 1] - 1e-9

    def levels(name, instants):
        return waves.sample(clock, wave[name], instants) > vdd / 2

    integrated = meancode.pack_bits([levels(name, middle) for name in selects])
    integrated_early = meancode.pack_bits([levels(name, early) for name in selects])
    integrated_late = meancode.pack_bits([levels(name, late) for name in selects])
    code_pins = meancode.pack_bits([levels(name, middle) for name in codes])
    registered = meancode.pack_bits([levels(name, middle) for name in held])
    latched = meancode.pack_bits([levels(name, middle) for name in thermometer])
    code = meancode.ones_count(integrated)

    # Count the cycles whose integrated code, D and the registered thermometer disagree
    mismatches = meancode.count_code_mismatches(integrated, integrated_early, integrated_late, code_pins, registered)
    late_decisions = int(numpy.count_nonzero(registered != latched))
    analog = [waves.sample(clock, wave[name], middle) for name in thermometer]
    unresolved = meancode.count_unresolved(numpy.concatenate(analog), vdd)
    error = meancode.error_pct_fs(code, dcin, skip=PRE_ROLL, take=MEASURED)
    mean = meancode.mean_level(code, skip=PRE_ROLL, take=MEASURED)

    # Take the sum at each fall of p1d, the strobe that ends the decision
    strobes = waves.rising_edges(clock, -wave["xdut.p1d"], -vdd / 2)
    strobes = strobes[strobes > window * 1e-9][:MEASURED]
    total = waves.sample(clock, wave["xdut.xcore.sump"] - wave["xdut.xcore.sumn"], strobes)

    # Take the references and the input at the pins over the measured window
    measured = (clock >= window * 1e-9) & (clock <= stop * 1e-9)
    if numpy.count_nonzero(measured) < 2:
        raise SystemExit("error: no time points in the measured window")
    full_scale = time_average(clock[measured], wave["vrefp"][measured] - wave["vrefn"][measured])
    applied = time_average(clock[measured], wave["inp"][measured] - wave["inn"][measured])

    # Run the model from the same release, references and input as measured
    # Its other blocks stay ideal here. The model bench takes them from the transistor blocks.
    parameters = dataclasses.replace(model.ideal_parameters(), full_scale_v=full_scale)
    inputs = numpy.full(len(code), applied / full_scale)
    print(f"convert: model at full scale {full_scale:.6f} V and input {applied / full_scale:+.6f} of it", flush=True)
    model_code = model.simulate(parameters, inputs, dwa=True, folder=folder / "model")
    model_mean = meancode.mean_level(model_code, skip=PRE_ROLL, take=MEASURED)
    agreeing = int(numpy.count_nonzero(model_code[:PRE_ROLL + MEASURED] == code[:PRE_ROLL + MEASURED]))

    # Report
    (folder / "codes.txt").write_text(" ".join(str(value) for value in code) + "\n")
    print(f"mean_level = {mean:.6f}")
    print(f"error_pct_fs = {error:.4f}")
    print(f"unresolved_decisions = {unresolved}")
    print(f"code_mismatches = {mismatches}")
    print(f"late_decisions = {late_decisions}")
    print(f"y1_peak_fs = {max(abs(swings['y1_high']), abs(swings['y1_low'])) / FULL_SCALE:.4f}")
    print(f"y2_peak_fs = {max(abs(swings['y2_high']), abs(swings['y2_low'])) / FULL_SCALE:.4f}")
    print(f"sum_low_fs = {total.min() / FULL_SCALE:.4f}")
    print(f"sum_high_fs = {total.max() / FULL_SCALE:.4f}")
    print(f"full_scale_v = {full_scale:.6f}")
    print(f"model_mean_level = {model_mean:.6f}")
    print(f"model_error_pct_fs = {100.0 * abs(model_mean - mean):.4f}")
    print(f"model_same_codes = {agreeing}")
    print("note: figures from the transistors, the OTA and the DAC array extracted, with the DWA logic cosimulated")
    print("note: model_error_pct_fs compares the model's mean code with the transistors', model blocks ideal"
          " but the references and the input as measured at the pins")


if __name__ == "__main__":
    main()
