# Whole-modulator conversion bench

import os
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sonde_tally import align, blocks, deck, meancode, model, model_blocks, search, waves  # noqa: E402

PRE_ROLL = 10
MEASURED = 256
LAG_SPAN = 4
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

* Step control through the decisions
* Hold the time step near 50 ps from the rise of lat until every StrongARM has resolved. At the 80
* to 400 ps steps that the deck took there before, gear damped the latches' regeneration, whose time
* constant is about 50 ps, and comparators decided wrongly up to half a step from their thresholds
* (design review R8). The 600 ps sine on 1 pF sets the step through the truncation error and loads
* no node of the circuit. A 300 ps sine, as the threshold search takes, cost a fifth more run time.
Bstep step 0 v = 'sin(6.2832e10/6.0*time) * u(v(xdut.xcore.lat) - 0.2) * (1 - {resolved})'
Cstep step 0 1p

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


def measure_model(setting, folder):
    """Model parameters but the full scale and noise, measured at the run's corner and sample.

    Returns the measured blocks, the thresholds in units of full scale, and the threshold
    search's misplaced decisions and latched changes in hold.
    """
    for name in ("VCM", "VREFP", "VREFN"):
        if f"SIGNOFF_{name}" not in os.environ:
            raise SystemExit(f"error: no SIGNOFF_{name}")
    mismatch = model_blocks.mismatch_state(Path(setting["header"]).read_text())
    print(f"convert: model blocks at corner {setting['corner']}, mismatch {'on' if mismatch else 'off'}", flush=True)
    folder.mkdir(exist_ok=True)
    times = {}
    measured = blocks.measure(setting, folder, times, "convert")

    thresholds, misplaced, changes, _ = search.thresholds(setting, folder, times, "convert")
    print(f"convert: block simulations took {sum(times.values()):.1f} s in all", flush=True)
    return measured, thresholds, misplaced, changes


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

    # Measure the model's blocks
    measured_blocks, thresholds, misplaced, search_changes = measure_model(setting, folder / "blocks")

    # Write the deck
    resolved = "*".join(f"u(abs(v(xdut.xcore.xquant.xc{k}.outl)-v(xdut.xcore.xquant.xc{k}.outr))-{vdd / 2})"
                        for k in range(7))
    print(f"convert: corner {setting['corner']}, dcin {dcin:+.3f} of full scale, {PRE_ROLL} + {MEASURED} cycles", flush=True)
    text = DECK.format(dcin=dcin, header=setting["header"], netlist=setting["netlist"],
                       core=deck.inline(deck.ROOT / "netlists/sonde_tally.spice"), clock=CLOCK_NS,
                       pins=deck.ROOT / "benches/pins.inc", release=RELEASE_NS, release_end=RELEASE_NS + 2,
                       stop=f"{stop:.0f}", window=f"{window:.0f}", max_step=MAX_STEP_NS,
                       probes=" ".join(f"v({name})" for name in names), resolved=resolved)
    (folder / "convert.sp").write_text(text)

    # Simulate
    started = time.monotonic()
    log = deck.run(folder / "convert.sp", folder / "convert.log")
    print(f"convert: ngspice took {time.monotonic() - started:.0f} s", flush=True)
    swings = deck.measures(log, ["y1_high", "y1_low", "y2_high", "y2_low"])

    # Sample every record in the middle of each p2d pulse from the first strobe after release on
    # The first code of the record is then the decision of that strobe, as the model's first code is.
    wave = waves.read_wrdata(folder / "convert.dat", names)
    clock = wave["time"]
    strobes = waves.rising_edges(clock, -wave["xdut.p1d"], -vdd / 2)
    first_strobe = align.first_after(strobes, RELEASE_NS * 1e-9)
    rises = waves.rising_edges(clock, wave["xdut.xcore.p2d"], vdd / 2)
    falls = waves.rising_edges(clock, -wave["xdut.xcore.p2d"], -vdd / 2)
    pulses = align.pulses_after(rises, falls, first_strobe)
    if len(pulses) < PRE_ROLL + MEASURED:
        raise SystemExit(f"error: only {len(pulses)} conversions after release, {PRE_ROLL + MEASURED} needed")
    pulses = pulses[:PRE_ROLL + MEASURED]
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
    measured_strobes = strobes[strobes > window * 1e-9][:MEASURED]
    total = waves.sample(clock, wave["xdut.xcore.sump"] - wave["xdut.xcore.sumn"], measured_strobes)

    # Take the references and the input at the pins over the measured window
    measured = (clock >= window * 1e-9) & (clock <= stop * 1e-9)
    if numpy.count_nonzero(measured) < 2:
        raise SystemExit("error: no time points in the measured window")
    full_scale = time_average(clock[measured], wave["vrefp"][measured] - wave["vrefn"][measured])
    applied = time_average(clock[measured], wave["inp"][measured] - wave["inn"][measured])

    # Run the model on the measured blocks from the same release, references and input
    # Run it without noise, as the transistor run has no transient noise, so that both see the
    # same input. It runs LAG_SPAN cycles past the record for the lag search.
    parameters = blocks.parameters(measured_blocks, thresholds, full_scale, 0.0, 1)
    model.write_parameters(parameters, folder / "model_parameters.txt")
    inputs = numpy.full(PRE_ROLL + MEASURED + LAG_SPAN, applied / full_scale)
    print(f"convert: model at full scale {full_scale:.6f} V and input {applied / full_scale:+.6f} of it", flush=True)
    model_code = model.simulate(parameters, inputs, dwa=True, folder=folder / "model")
    model_mean = meancode.mean_level(model_code, skip=PRE_ROLL, take=MEASURED)

    # Line the records up by the first strobe after release, then find the lag that fits best
    agreeing = align.same_codes(code, model_code, 0, PRE_ROLL, MEASURED)
    parting = align.first_difference(code, model_code)
    lag, lag_agreeing = align.best_lag(code, model_code, PRE_ROLL, MEASURED, LAG_SPAN)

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
    print(f"model_compared_codes = {MEASURED}")
    print(f"model_first_difference = {parting}")
    print(f"model_lag_cycles = {lag}")
    print(f"model_lag_same_codes = {lag_agreeing}")
    print(f"model_misplaced_decisions = {misplaced}")
    print(f"model_latched_changes = {search_changes}")
    print("note: figures from the transistors, the OTA and the DAC array extracted, with the DWA logic cosimulated")
    print("note: model_error_pct_fs compares the mean codes of the transistors and of the model on the blocks "
          "measured at this corner and sample, without noise, with the references and the input as measured "
          "at the pins; both records start at the first strobe after release")
    print(f"note: model_same_codes counts the equal codes of the {MEASURED}-cycle window so lined up, "
          "model_first_difference is the first cycle from release whose codes differ, and model_lag_cycles is "
          f"the shift within {LAG_SPAN} cycles with the most equal codes (model_lag_same_codes); once the records "
          "have parted, a shift that beats 0 by a few codes is no lag")


if __name__ == "__main__":
    main()
