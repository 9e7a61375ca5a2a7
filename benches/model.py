# Model parameters from block runs, then the model

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sonde_tally import deck, model, model_blocks, noise, search, spectrum, waves  # noqa: E402

SAMPLE_HZ = 1.024e6
CLOCK_NS = 976.5625
BAND_HZ = 8e3
TONE_HZ = 1e3
TONE_DBFS = -3.0
SAMPLES = 65536
PRE_ROLL = 256
CAPS_FREQ_HZ = 1e6
FULL_SCALE = 0.8

# Codes of the integrator run, one a cycle: int1 steps by -1/7, +1 and -1 of full scale, and int2
# takes y1 a cycle later (-1/7, then +6/7), so each integrator makes a small and a large step.
INTEGRATOR_CODES = [4, 0, 7]
PRESET_NS = 20

GAIN_DECK = """* OTA open loop with the p2 loads of int1 and int2
.include "{header}"
.include "{netlist}"

* Supplies, references, phases held in p2
Vdd VDDA 0 {{vdd}}
Vcm VCM 0 {{vcm}}
Vrp VREFP 0 {{vrefp}}
Vrn VREFN 0 {{vrefn}}
Vhi hi 0 {{vdd}}
Vlo lo 0 0
Xbias lo ib1 ib2 ref1 ref2 VDDA 0 bias

* int1: Ci to the summing node, which carries the DAC units to the references
Xota1 inp1 inn1 outp1 outn1 kg1 ib1 VDDA 0 ota
Xcmfb1 outp1 outn1 kg1 VCM ref1 lo hi hi lo lo hi VDDA 0 cmfb
Xcaps1 csp1 csn1 VREFP VREFP VREFP VREFP VREFP VREFP VREFP VREFN VREFN VREFN VREFN VREFN VREFN VREFN
+ sjp1 sjn1 outn1 outp1 0 dac_caps
Xsp1 csp1 sjp1 hi lo VDDA 0 tg
Xsn1 csn1 sjn1 hi lo VDDA 0 tg

* int2: Ci2 to the summing node, which carries Cs2 to VCM, at int2's tail current
Xota2 inp2 inn2 outp2 outn2 kg2 ib2 VDDA 0 ota
Xcmfb2 outp2 outn2 kg2 VCM ref2 lo hi hi lo lo hi VDDA 0 cmfb
Xcaps2 csp2 csn2 VCM VCM sjp2 sjn2 outn2 outp2 0 int2_caps
Xsp2 csp2 sjp2 hi lo VDDA 0 tg
Xsn2 csn2 sjn2 hi lo VDDA 0 tg

* Drive the inputs; slow servos from the outputs set the operating points
Vip1 inp1 ap1 dc 0 ac 0.5
Vin1 inn1 an1 dc 0 ac -0.5
Rfp1 ap1 outn1 1e9
Cfp1 ap1 0 1
Rfn1 an1 outp1 1e9
Cfn1 an1 0 1
Vip2 inp2 ap2 dc 0 ac 0.5
Vin2 inn2 an2 dc 0 ac -0.5
Rfp2 ap2 outn2 1e9
Cfp2 ap2 0 1
Rfn2 an2 outp2 1e9
Cfn2 an2 0 1

* Hold each summing node at the output level for the operating point only
Rsp1 sjp1 outn1 1e9
Rsn1 sjn1 outp1 1e9
Rsp2 sjp2 outn2 1e9
Rsn2 sjn2 outp2 1e9

* Stand in for the refresh capacitors' settled charge at DC
Bk1 ks1 0 V = v(ref1) + (v(outp1)+v(outn1))/2 - v(VCM)
Rk1 ks1 kg1 1e9
Bk2 ks2 0 V = v(ref2) + (v(outp2)+v(outn2))/2 - v(VCM)
Rk2 ks2 kg2 1e9

.control
set num_threads=1
op
let cm1_error = ((v(outp1) + v(outn1))/2 - v(VCM))*1e3
let cm2_error = ((v(outp2) + v(outn2))/2 - v(VCM))*1e3
echo "ota1_cm_error_mv = $&cm1_error"
echo "ota2_cm_error_mv = $&cm2_error"
ac lin 1 10 10
let gain1 = db(v(outp1,outn1)/v(inp1,inn1))
let gain2 = db(v(outp2,outn2)/v(inp2,inn2))
echo "ota1_gain_db = $&gain1"
echo "ota2_gain_db = $&gain2"
.endc
.end
"""

INTEGRATOR_DECK = """* int1 and int2 on the clock generator, as the core connects them
.include "{header}"
.include "{netlist}"
{int1}
{int2}
.param tclk={clock}n dcin=0
.include "{pins}"
Vpd pd_source 0 0

* Wake preset from the operating point until the first p1, as the logic holds it
Vpreset preset 0 pwl(0 {{vdd}} {release}n {{vdd}} {release_end}n 0)
Vpresetn presetn 0 pwl(0 0 {release}n 0 {release_end}n {{vdd}})

* Element selects, changed in the middle of each p1 with the edge of an hd buffer
{selects}

Xclk CLK PD p1 p1b p1d p1db p2 p2b p2d p2db lat VDDA 0 clkgen
Xbias PD ib1 ib2 cmref1 cmref2 VDDA 0 bias
Xint1 INP INN y1p y1n VREFP VREFN VCM cmref1 ib1 sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ p1 p1b p1d p1db p2 p2b p2d p2db preset presetn VDDA 0 int1
Xint2 y1p y1n y2p y2n VCM cmref2 ib2 p1 p1b p1d p1db p2 p2b p2d p2db preset presetn VDDA 0 int2

* Next stage of both integrators
Xsum INP INN y1p y1n y2p y2n sump sumn VCM p1d p1db p2d p2db VDDA 0 ffsum

* Take 5 ns as the longest step, so that each time constant of the settling holds several points
.option klu method=gear
.tran 1n {stop}n 0 5n
.save v(y1p) v(y1n) v(y2p) v(y2n) v(p2) v(p2d)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata integrators.dat v(y1p) v(y1n) v(y2p) v(y2n) v(p2) v(p2d)
quit
.endc
.end
"""

def write_caps_deck(setting, folder):
    """Each DAC unit and each Ci in its own copy of the array, as benches/dac_units.sp does, and int2's."""
    lines = ["* DAC units, Ci, Cs2 and Ci2 at the corner", f'.include "{setting["header"]}"',
             f'.include "{setting["netlist"]}"', ""]
    names = []

    # Drive one port of a copy and hold the other ports at 0, so the held port's source carries the unit
    def copy(name, cell, ports, drive, hold):
        nets = [f"drive_{name}" if port == drive else f"hold_{name}" if port == hold else "0" for port in ports]
        lines.extend([f"X{name} {' '.join(nets)} {cell}", f"Vdrive_{name} drive_{name} 0 dc 0 ac 1",
                      f"Vhold_{name} hold_{name} 0 dc 0"])
        names.append(name)

    dac_ports = ["stp", "stn", *(f"bp{i}" for i in range(7)), *(f"bn{i}" for i in range(7)),
                 "fip", "fin", "fop", "fon", "VSSA"]
    int2_ports = ["stp", "stn", "bp", "bn", "fip", "fin", "fop", "fon", "VSSA"]
    for i in range(7):
        copy(f"unit_p{i}", "dac_caps", dac_ports, f"bp{i}", "stp")
        copy(f"unit_n{i}", "dac_caps", dac_ports, f"bn{i}", "stn")
    copy("ci_p", "dac_caps", dac_ports, "fop", "fip")
    copy("ci_n", "dac_caps", dac_ports, "fon", "fin")
    copy("cs2_p", "int2_caps", int2_ports, "bp", "stp")
    copy("cs2_n", "int2_caps", int2_ports, "bn", "stn")
    copy("ci2_p", "int2_caps", int2_ports, "fop", "fip")
    copy("ci2_n", "int2_caps", int2_ports, "fon", "fin")
    lines += ["", ".control", "set num_threads=1", f"ac lin 1 {CAPS_FREQ_HZ:g} {CAPS_FREQ_HZ:g}"]
    for name in names:
        lines += [f"let current_{name} = imag(i(vhold_{name}))", f'echo "current {name} $&current_{name}"']
    lines += [".endc", ".end", ""]
    path = folder / "model_caps.sp"
    path.write_text("\n".join(lines))
    return path, names


def write_integrator_deck(setting, folder):
    release = CLOCK_NS / 4 + PRESET_NS
    selects = []
    for i in range(model_blocks.ELEMENTS):
        levels = [int(code > i) for code in INTEGRATOR_CODES]
        points = [(0, levels[0])]
        for n in range(1, len(INTEGRATOR_CODES)):
            edge = CLOCK_NS / 4 + n * CLOCK_NS + CLOCK_NS / 8
            points += [(edge, levels[n - 1]), (edge + 0.2, levels[n])]
        text = " ".join(f"{t:.4f}n {{vdd*{v}}}" for t, v in points)
        selects.append(f"Vsel{i} sel{i} 0 pwl({text})")
    stop = CLOCK_NS / 4 + len(INTEGRATOR_CODES) * CLOCK_NS + 5
    text = INTEGRATOR_DECK.format(header=setting["header"], netlist=setting["netlist"],
                                  int1=deck.inline(deck.ROOT / "netlists/int1.spice"),
                                  int2=deck.inline(deck.ROOT / "netlists/int2.spice"), clock=CLOCK_NS,
                                  pins=deck.ROOT / "benches/pins.inc", release=f"{release:.1f}",
                                  release_end=f"{release + 1:.1f}", selects="\n".join(selects), stop=f"{stop:.0f}")
    path = folder / "model_integrators.sp"
    path.write_text(text)
    return path


def read_integrators(path, vdd):
    """Time constant, slew rate and window of int1 and int2, in seconds and volts a second."""
    wave = waves.read_wrdata(path, ["y1p", "y1n", "y2p", "y2n", "p2", "p2d"])
    clock = wave["time"]
    windows = model_blocks.phase_windows(clock, wave["p2d"], wave["p2"], vdd)
    if len(windows) != len(INTEGRATOR_CODES):
        raise ValueError(f"{path.name}: {len(windows)} integration windows, {len(INTEGRATOR_CODES)} expected")

    # Take each step from the level at the rise of p2d
    def step(name, cycle, large):
        value = wave[f"{name}p"] - wave[f"{name}n"]
        start, end = windows[cycle]
        before = float(numpy.interp(start, clock, value))
        if large:
            return model_blocks.slew_rate(clock, value, start, end, before)
        return model_blocks.settling_tau(clock, value, start, end, before)

    # int1: small step in cycle 0, large in 1 and 2; int2: small in 1, large in 2
    result = {
        "int1_tau": step("y1", 0, False),
        "int1_slew": model_blocks.slowest([step("y1", 1, True), step("y1", 2, True)]),
        "int2_tau": step("y2", 1, False),
        "int2_slew": step("y2", 2, True),
        "time": float((windows[:, 1] - windows[:, 0]).min()),
    }
    y1 = wave["y1p"] - wave["y1n"]
    result["y1_peak_fs"] = float(numpy.abs(y1).max()) / FULL_SCALE
    return result


def run_noise(folder):
    """Run the project's noise bench in a folder of its own and return its figures."""
    where = folder / "noise"
    where.mkdir(exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(where))
    done = subprocess.run([sys.executable, str(deck.ROOT / "benches/noise.py")], cwd=deck.ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)
    (where / "noise.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"the noise bench failed; see {where / 'noise.out'}")
    return deck.measures(done.stdout, ["input_noise_uvrms", "ktc_uvrms", "ota_white_folded_uvrms",
                                       "ota_flicker_uvrms"])


def timed(label, action, times):
    """Run an action and keep the processor time of the simulators it started."""
    started = time.monotonic()
    before = os.times()
    result = action()
    after = os.times()
    times[label] = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    print(f"model: {label} took {times[label]:.1f} s of processor time, {time.monotonic() - started:.1f} s of wall time",
          flush=True)
    return result


def main():
    setting = deck.environment()
    folder = Path(setting["dir"])
    vdd = float(setting["vdd"])
    for name in ("VCM", "VREFP", "VREFN"):
        if f"SIGNOFF_{name}" not in os.environ:
            raise SystemExit(f"error: no SIGNOFF_{name}")
    mismatch = model_blocks.mismatch_state(Path(setting["header"]).read_text())

    # Take the sample's seed for the model's noise, and 1 without mismatch, where signoff gives none
    seed = os.environ.get("SIGNOFF_SEED", "")
    if mismatch and not seed.isdigit():
        raise SystemExit(f"error: a mismatch sample without a seed ({seed!r})")
    seed = int(seed) if mismatch else 1
    times = {}
    print(f"model: corner {setting['corner']}, mismatch {'on' if mismatch else 'off'}, seed {seed}", flush=True)

    # OTA gain with the p2 loads
    print("model: OTA open loop with int1's and int2's p2 loads", flush=True)
    path = folder / "model_gain.sp"
    path.write_text(GAIN_DECK.format(header=setting["header"], netlist=setting["netlist"]))
    log = timed("gain", lambda: deck.run(path, folder / "model_gain.log"), times)
    gain = deck.measures(log, ["ota1_gain_db", "ota2_gain_db", "ota1_cm_error_mv", "ota2_cm_error_mv"])

    # Capacitors of int1 and int2
    print("model: AC run of every DAC unit, Ci, Cs2 and Ci2", flush=True)
    path, names = write_caps_deck(setting, folder)
    log = timed("capacitors", lambda: deck.run(path, folder / "model_caps.log"), times)
    caps = {name: float(model_blocks.capacitance(value, CAPS_FREQ_HZ, 1.0))
            for name, value in noise.read_currents(log, names).items()}
    a1, a2, units = model_blocks.loop_gains([caps[f"unit_p{i}"] for i in range(7)],
                                            [caps[f"unit_n{i}"] for i in range(7)], caps["ci_p"], caps["ci_n"],
                                            [caps["cs2_p"], caps["cs2_n"]], [caps["ci2_p"], caps["ci2_n"]])

    # Settling in p2 on the clock generator
    print(f"model: int1 and int2 on the clock generator, codes {INTEGRATOR_CODES} at zero input", flush=True)
    path = write_integrator_deck(setting, folder)
    timed("integrators", lambda: deck.run(path, folder / "model_integrators.log"), times)
    settle = read_integrators(folder / "integrators.dat", vdd)

    # Quantizer thresholds
    # Search once, with the sample's mismatch. The offset bench measures a comparator's mismatch
    # offset over 30 samples, and a second search here without mismatch doubled the run.
    print(f"model: threshold search on the clock generator, {search.DECISIONS} decisions a threshold to "
          f"{search.RESOLUTION_STEPS:.4f} step", flush=True)
    search_scale = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    comparators = range(model_blocks.ELEMENTS)
    path = search.write_deck(setting, folder, comparators, search_scale, False, name="model_thresholds")
    timed("thresholds", lambda: deck.run(path, folder / "model_thresholds.log"), times)
    found, misplaced, changes, full_scale = search.read_search(folder / "model_thresholds.dat", comparators, vdd,
                                                               search_scale)
    thresholds = found / full_scale
    errors = model_blocks.threshold_errors(thresholds)

    # Noise estimate from the project's noise bench
    print("model: noise bench in its own folder", flush=True)
    estimate = timed("noise", lambda: run_noise(folder), times)

    # Write the parameters
    parameters = model.Parameters(
        full_scale_v=full_scale, a1=a1, a2=a2, ota1_gain_db=gain["ota1_gain_db"], ota2_gain_db=gain["ota2_gain_db"],
        int1_tau_ns=settle["int1_tau"] * 1e9, int1_slew_v_per_us=settle["int1_slew"] * 1e-6,
        int1_time_ns=settle["time"] * 1e9, int2_tau_ns=settle["int2_tau"] * 1e9,
        int2_slew_v_per_us=settle["int2_slew"] * 1e-6, int2_time_ns=settle["time"] * 1e9,
        thresholds_fs=tuple(float(value) for value in thresholds), units_ff=tuple(float(u) * 1e15 for u in units),
        noise_uvrms=estimate["input_noise_uvrms"], seed=seed)
    model.write_parameters(parameters, folder / "model_parameters.txt")
    print(f"model: parameters written to {folder / 'model_parameters.txt'}", flush=True)
    print(f"model: block simulations took {sum(times.values()):.1f} s in all", flush=True)

    # Run the model on a coherent tone, its last cycles first so that the record starts settled
    tone = model.tone(SAMPLES, TONE_DBFS, TONE_HZ, SAMPLE_HZ)
    inputs = numpy.concatenate([tone[-PRE_ROLL:], tone])
    results = {}
    for dwa in (True, False):
        label = "dwa_on" if dwa else "dwa_off"
        print(f"model: {SAMPLES} + {PRE_ROLL} samples of a {TONE_DBFS:g} dBFS {TONE_HZ:g} Hz tone, "
              f"DWA {'on' if dwa else 'off'}", flush=True)
        codes = timed(f"model {label}", lambda: model.simulate(parameters, inputs, dwa=dwa,
                                                               folder=folder / f"model_{label}"), times)
        levels = model_blocks.levels(codes)
        results[label] = levels
    sndr = spectrum.sndr_db(results["dwa_on"], SAMPLE_HZ, BAND_HZ, TONE_HZ, samples=SAMPLES)
    sndr_off = spectrum.sndr_db(results["dwa_off"], SAMPLE_HZ, BAND_HZ, TONE_HZ, samples=SAMPLES)
    sfdr = spectrum.sfdr_db(results["dwa_on"], SAMPLE_HZ, BAND_HZ, TONE_HZ, samples=SAMPLES)

    # Report the model's figures, then the parameters
    print(f"sndr_db = {sndr:.2f}")
    print(f"sndr_dwa_off_db = {sndr_off:.2f}")
    print(f"sfdr_db = {sfdr:.2f}")
    print("note: sndr_db, sndr_dwa_off_db and sfdr_db are figures of the real-number model, "
          f"{SAMPLES} samples of a {TONE_DBFS:g} dBFS {TONE_HZ:g} Hz tone, not of a transistor run")
    print(f"full_scale_v = {full_scale:.5f}")
    print(f"a1 = {a1:.5f}")
    print(f"a2 = {a2:.5f}")
    for i, unit in enumerate(units):
        print(f"unit{i}_ff = {unit * 1e15:.3f}")
    print(f"unit_spread_pct = {100 * (units.max() - units.min()) / units.mean():.4f}")
    print(f"ota1_gain_db = {gain['ota1_gain_db']:.2f}")
    print(f"ota2_gain_db = {gain['ota2_gain_db']:.2f}")
    print(f"ota1_cm_error_mv = {gain['ota1_cm_error_mv']:.2f}")
    print(f"ota2_cm_error_mv = {gain['ota2_cm_error_mv']:.2f}")
    print(f"int1_tau_ns = {settle['int1_tau'] * 1e9:.2f}")
    print(f"int1_slew_v_per_us = {settle['int1_slew'] * 1e-6:.2f}")
    print(f"int2_tau_ns = {settle['int2_tau'] * 1e9:.2f}")
    print(f"int2_slew_v_per_us = {settle['int2_slew'] * 1e-6:.2f}")
    print(f"p2_time_ns = {settle['time'] * 1e9:.1f}")
    print(f"y1_peak_fs = {settle['y1_peak_fs']:.4f}")
    for k in range(model_blocks.ELEMENTS):
        print(f"threshold{k}_fs = {thresholds[k]:.5f}")
        print(f"threshold{k}_error_step = {errors[k]:.4f}")
    print(f"max_threshold_error_step = {model_blocks.worst(errors)[1]:.4f}")
    print(f"crossed_thresholds = {model_blocks.crossed_thresholds(thresholds)}")
    print(f"misplaced_decisions = {misplaced}")
    print(f"latched_changes = {changes}")
    print(f"noise_uvrms = {estimate['input_noise_uvrms']:.3f}")
    print(f"noise_ktc_uvrms = {estimate['ktc_uvrms']:.3f}")
    print(f"noise_ota_white_uvrms = {estimate['ota_white_folded_uvrms']:.3f}")
    print(f"noise_ota_flicker_uvrms = {estimate['ota_flicker_uvrms']:.3f}")
    print(f"block_seconds = {sum(value for label, value in times.items() if not label.startswith('model')):.1f}")
    print("note: the thresholds come from a search of w on the clock generator with y1 and y2 at rest; "
          "the quantizer bench swings y1 and y2")
    if changes:
        print(f"note: {changes} latched outputs changed in hold after the search had taken their decisions")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError, model.ModelError, spectrum.SpectrumError,
            subprocess.TimeoutExpired) as error:
        print(f"error: {error}")
        sys.exit(1)
