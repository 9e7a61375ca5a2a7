# Model parameters from block runs, then the model

import os
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sonde_tally import blocks, deck, model, model_blocks, spectrum, waves  # noqa: E402

SAMPLE_HZ = 1.024e6
BAND_HZ = 8e3
TONE_HZ = 1e3
TONE_DBFS = -3.0
SAMPLES = 65536
PRE_ROLL = 256
# Threshold search: one threshold after the other, 5 decisions each from a first step of one
# quantizer step, so that each search spans +-1.94 steps and ends within 1/16 of a step
SEARCH_DECISIONS = 5
SEARCH_PERIOD_NS = 300
STROBE_NS = 2.5
SAMPLE_LEAD_NS = 1.0

THRESHOLD_DECK = """* Quantizer thresholds: ffsum and the quantizer as the core connects them, one search a threshold
.include "{header}"
.include "{netlist}"
{quantizer}

Vdd vdda 0 {{vdd}}
Vpd pd 0 0

* References and common mode through 100 Ohm with 1 nF at the pin
Vrefp refp_src 0 {{vrefp}}
Rrefp refp_src vrefp 100
Crefp vrefp 0 1n
Vrefn refn_src 0 {{vrefn}}
Rrefn refn_src vrefn 100
Crefn vrefn 0 1n
Vvcm vcm_src 0 {{vcm}}
Rvcm vcm_src vcm 100
Cvcm vcm 0 1n

* Phases with the clock generator's edges and order, on a 300 ns cycle
* lat rises in 1.5 ns, p1d falls 2.5 ns after lat's mid-rise (the clock bench gives 2.5 to 3.7 ns over
* the corners), and lat falls 2 ns later. p2d then resets the sum for 268 ns: with 38 ns, the sum
* and the comparators still carried the last decision's kick, and the outer thresholds moved by
* 0.75 of a step at the slow corner.
Vlat lat 0 {lat}
Vp1d p1d 0 {p1d}
Vp1db p1db 0 {p1db}
Vp2d p2d 0 {p2d}
Vp2db p2db 0 {p2db}
Vwindow window 0 {window}
Vpump pump 0 {pump}
Vstep step_size 0 {step}
Vcenter center 0 {center}
{blocks}

* Input u, which carries the search level of w, through 1 kOhm a side as the quantizer bench drives it
* y1 and y2 rest at VCM, so w = u.
Bup up_src 0 v = {{vcm}} + (v(center) + {level})/2
Bun un_src 0 v = {{vcm}} - (v(center) + {level})/2
Rup up_src up 1k
Cup up 0 0.5p
Run un_src un 1k
Cun un 0 0.5p
Vy1p y1p_src 0 {{vcm}}
Ry1p y1p_src y1p 1k
Cy1p y1p 0 0.5p
Vy1n y1n_src 0 {{vcm}}
Ry1n y1n_src y1n 1k
Cy1n y1n 0 0.5p
Vy2p y2p_src 0 {{vcm}}
Ry2p y2p_src y2p 1k
Cy2p y2p 0 0.5p
Vy2n y2n_src 0 {{vcm}}
Ry2n y2n_src y2n 1k
Cy2n y2n 0 0.5p

Xsum up un y1p y1n y2p y2n sump sumn vcm p1d p1db p2d p2db vdda 0 ffsum
Xquant sump sumn vrefp vrefn lat pd th0 th1 th2 th3 th4 th5 th6 vdda 0 quantizer
Cth0 th0 0 5f
Cth1 th1 0 5f
Cth2 th2 0 5f
Cth3 th3 0 5f
Cth4 th4 0 5f
Cth5 th5 0 5f
Cth6 th6 0 5f

* Step control while the comparators decide
* Hold the time step near 25 ps from the rise of lat to the strobe until every StrongARM has
* resolved. At longer steps gear damps the latch's regeneration, whose time constant is about
* 50 ps, and a comparator near its threshold hangs. The 300 ps sine on 1 pF sets the step through
* the truncation error and loads no node of the circuit. Every threshold came out the same with
* the quantizer bench's 80 ps sine at tt and fast, in 1.5 times the run time.
Bstep step 0 v = 'sin(6.2832e10/3.0*time) * v(window) * (1 - {resolved})'
Cstep step 0 1p

* Take 10 ns as the longest step, which left every threshold where 2 ns put it at the slow corner
.option klu method=gear
.tran 0.1n {stop}n 0 10n
.save {probes}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata thresholds.dat {probes}
{reference}
quit
.endc
.end
"""

# Rerun without mismatch in the same session, for each threshold's mismatch offset
REFERENCE = """alterparam MC_MM_SWITCH=0
reset
run
wrdata thresholds_nominal.dat {probes}"""

# One threshold's search
# The level of w moves by one step after each decision of comparator k, the step halving each cycle,
# through a charge pump on est that runs only in that comparator's block of cycles, while the
# comparators are in reset.
BLOCK = """Vblock{k} block{k} 0 {block}
Cest{k} est{k} 0 1p
Rest{k} est{k} 0 1e12
Bpump{k} 0 est{k} i = 1p*v(step_size)/{pump_ns}n*(1 - 2*u(v(th{k}) - {half_vdd}))*v(pump)*v(block{k})"""

# Cycle of the search, in ns from its start
P1D_START, LAT_START, LAT_HIGH, LAT_END, LAT_LOW = 10, 16, 17.5, 21.5, 22.3
RESET_END, PUMP_START, PUMP_END, RESET_START, BLOCK_EDGE = 8, 25, 30, 40, 35


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v:.6g}" for t, v in points) + ")"


def pulses(cycles, period, start, edges, low=0.0, high=1.0):
    """PWL points of one pulse a cycle, with corner times relative to each cycle's start."""
    points = [(0, low)]
    for n in range(cycles):
        base = start + n * period
        rise, top, fall, bottom = edges
        points += [(base + rise, low), (base + top, high), (base + fall, high), (base + bottom, low)]
    return points


def complement(points, low, high):
    """The PWL of the complementary phase."""
    return [(t, high + low - v) for t, v in points]


def write_threshold_deck(setting, folder, mismatch, full_scale):
    vdd = float(setting["vdd"])
    lead = SEARCH_PERIOD_NS
    elements = model_blocks.ELEMENTS
    cycles = elements * SEARCH_DECISIONS
    period = SEARCH_PERIOD_NS

    # Phases of every cycle
    strobe = 0.5 * (LAT_START + LAT_HIGH) + STROBE_NS
    lat = pulses(cycles, period, lead, (LAT_START, LAT_HIGH, LAT_END, LAT_LOW), high=vdd)
    p1d = pulses(cycles, period, lead, (P1D_START, P1D_START + 1, strobe, strobe + 0.4), high=vdd)
    p2d = [(0, vdd)]
    for n in range(cycles):
        base = lead + n * period
        p2d += [(base + RESET_END, vdd), (base + RESET_END + 1, 0), (base + RESET_START, 0),
                (base + RESET_START + 1, vdd)]
    pump = pulses(cycles, period, lead, (PUMP_START, PUMP_START + 0.1, PUMP_END - 0.1, PUMP_END))
    window = pulses(cycles, period, lead, (LAT_START - 0.1, LAT_START, strobe, strobe + 0.1))

    # Step of each decision and centre of each block, changed while the sum is reset
    steps = model_blocks.search_steps(SEARCH_DECISIONS, model_blocks.STEP_FS * full_scale)
    ideal = model_blocks.ideal_thresholds() * full_scale
    step, center = [(0, steps[0])], [(0, ideal[0])]
    for n in range(1, cycles):
        edge = lead + (n - 1) * period + BLOCK_EDGE
        step += [(edge, steps[(n - 1) % SEARCH_DECISIONS]), (edge + 0.1, steps[n % SEARCH_DECISIONS])]
        if n % SEARCH_DECISIONS == 0:
            k = n // SEARCH_DECISIONS
            center += [(edge, ideal[k - 1]), (edge + 0.1, ideal[k])]

    # One block of cycles a threshold
    blocks = []
    for k in range(elements):
        start = lead + (k * SEARCH_DECISIONS - 1) * period + BLOCK_EDGE
        end = start + SEARCH_DECISIONS * period
        block = [(0, 0)] if k else [(0, 1)]
        if k:
            block += [(start, 0), (start + 0.1, 1)]
        block += [(end, 1), (end + 0.1, 0)]
        blocks.append(BLOCK.format(k=k, block=pwl(block), pump_ns=PUMP_END - PUMP_START - 0.1, half_vdd=vdd / 2))
    level = " + ".join(f"v(est{k})*v(block{k})" for k in range(elements))
    resolved = "*".join(f"u(abs(v(xquant.xc{k}.outl)-v(xquant.xc{k}.outr))-{vdd / 2})" for k in range(elements))
    probes = " ".join(f"v({name})" for name in threshold_probes())
    text = THRESHOLD_DECK.format(header=setting["header"], netlist=setting["netlist"],
                                 quantizer=deck.inline(deck.ROOT / "netlists/quantizer.spice"), lat=pwl(lat),
                                 p1d=pwl(p1d), p1db=pwl(complement(p1d, 0, vdd)), p2d=pwl(p2d),
                                 p2db=pwl(complement(p2d, 0, vdd)), window=pwl(window), pump=pwl(pump),
                                 step=pwl(step), center=pwl(center), blocks="\n".join(blocks), level=level,
                                 resolved=resolved, stop=f"{lead + cycles * period:.0f}", probes=probes,
                                 reference=REFERENCE.format(probes=probes) if mismatch else "")
    path = folder / "model_thresholds.sp"
    path.write_text(text)
    return path


def threshold_probes():
    names = ["lat", "up", "un", "vrefp", "vrefn"]
    for k in range(model_blocks.ELEMENTS):
        names += [f"th{k}", f"xquant.xc{k}.outl", f"xquant.xc{k}.outr"]
    return names


def read_thresholds(path, vdd, full_scale):
    """Thresholds at w in volts, misplaced and unresolved decisions, and the full scale at the pins."""
    wave = waves.read_wrdata(path, threshold_probes())
    clock = wave["time"]
    rises = waves.rising_edges(clock, wave["lat"], vdd / 2)
    cycles = model_blocks.ELEMENTS * SEARCH_DECISIONS
    if len(rises) != cycles:
        raise ValueError(f"{path.name}: {len(rises)} latch pulses, {cycles} expected")
    strobes = rises + STROBE_NS * 1e-9

    # Take the level of w from the input just before each decision
    level = waves.sample(clock, wave["up"] - wave["un"], rises - SAMPLE_LEAD_NS * 1e-9)
    steps = model_blocks.search_steps(SEARCH_DECISIONS, model_blocks.STEP_FS * full_scale)
    thresholds, misplaced, unresolved = [], 0, 0
    for k in range(model_blocks.ELEMENTS):
        block = slice(k * SEARCH_DECISIONS, (k + 1) * SEARCH_DECISIONS)
        decision = (waves.sample(clock, wave[f"th{k}"], strobes[block]) > vdd / 2).astype(int)
        outl, outr = (waves.sample(clock, wave[f"xquant.xc{k}.{side}"], strobes[block]) for side in ("outl", "outr"))
        unresolved += int(numpy.count_nonzero(numpy.abs(outl - outr) < vdd / 2))
        if numpy.any(((outl < outr).astype(int) != decision) & (numpy.abs(outl - outr) >= vdd / 2)):
            raise ValueError(f"comparator {k}: its latch holds another decision than its StrongARM")

        # Check that the deck's search took the steps that its decisions asked for
        center = model_blocks.ideal_thresholds()[k] * full_scale
        expected = model_blocks.search_levels(decision, center, steps[0])
        if numpy.max(numpy.abs(level[block] - expected)) > 0.5 * steps[-1]:
            raise ValueError(f"comparator {k}: the search levels differ from its decisions' steps")
        try:
            found, wrong = model_blocks.bracket_threshold(level[block], decision)
        except ValueError as error:
            raise ValueError(f"comparator {k}: {error}") from None
        thresholds.append(found)
        misplaced += wrong
    full_scale_pins = float(numpy.mean(wave["vrefp"] - wave["vrefn"]))
    return numpy.array(thresholds), misplaced, unresolved, full_scale_pins


def search_thresholds(setting, folder, reference, times, tag):
    """Thresholds at w in units of full scale from the search above, and the full scale at its pins.

    With reference, the search runs again without mismatch in the same session, and the offsets
    are the thresholds' moves from it in steps; without, they are zero. Returns the thresholds,
    the offsets, the misplaced and unresolved decisions and the full scale.
    """
    vdd = float(setting["vdd"])
    print(f"{tag}: threshold search on the sum, {SEARCH_DECISIONS} decisions a threshold"
          f"{', then again without mismatch' if reference else ''}", flush=True)
    search_scale = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    path = write_threshold_deck(setting, folder, reference, search_scale)
    blocks.timed("thresholds", lambda: deck.run(path, folder / "model_thresholds.log"), times, tag)
    found, misplaced, unresolved, full_scale = read_thresholds(folder / "thresholds.dat", vdd, search_scale)
    offsets = numpy.zeros(model_blocks.ELEMENTS)
    if reference:
        nominal, _, _, _ = read_thresholds(folder / "thresholds_nominal.dat", vdd, search_scale)
        offsets = (found - nominal) / full_scale / model_blocks.STEP_FS
    return found / full_scale, offsets, misplaced, unresolved, full_scale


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


def main():
    setting = deck.environment()
    folder = Path(setting["dir"])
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

    # OTA gain, capacitors and settling
    measured = blocks.measure(setting, folder, times, "model")
    gain, settle, units = measured.gain, measured.settle, measured.units

    # Quantizer thresholds, and without mismatch in a mismatch sample
    thresholds, offsets, misplaced, unresolved, full_scale = search_thresholds(setting, folder, mismatch, times,
                                                                               "model")
    errors = model_blocks.threshold_errors(thresholds)

    # Noise estimate from the project's noise bench
    print("model: noise bench in its own folder", flush=True)
    estimate = blocks.timed("noise", lambda: run_noise(folder), times, "model")

    # Write the parameters
    parameters = blocks.parameters(measured, thresholds, full_scale, estimate["input_noise_uvrms"], seed)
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
        codes = blocks.timed(f"model {label}", lambda: model.simulate(parameters, inputs, dwa=dwa,
                                                                      folder=folder / f"model_{label}"),
                             times, "model")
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
    print(f"a1 = {measured.a1:.5f}")
    print(f"a2 = {measured.a2:.5f}")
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
        print(f"threshold{k}_offset_step = {offsets[k]:.4f}")
    print(f"max_threshold_error_step = {model_blocks.worst(errors)[1]:.4f}")
    print(f"max_threshold_offset_step = {model_blocks.worst(offsets)[1] if mismatch else 0.0:.4f}")
    print(f"crossed_thresholds = {model_blocks.crossed_thresholds(thresholds)}")
    print(f"misplaced_decisions = {misplaced}")
    print(f"unresolved_decisions = {unresolved}")
    print(f"noise_uvrms = {estimate['input_noise_uvrms']:.3f}")
    print(f"noise_ktc_uvrms = {estimate['ktc_uvrms']:.3f}")
    print(f"noise_ota_white_uvrms = {estimate['ota_white_folded_uvrms']:.3f}")
    print(f"noise_ota_flicker_uvrms = {estimate['ota_flicker_uvrms']:.3f}")
    print(f"block_seconds = {sum(value for label, value in times.items() if not label.startswith('model')):.1f}")
    print("note: the thresholds come from a search of w with y1 and y2 at rest and with bench phases; "
          "the quantizer bench holds the clock generator and swings y1 and y2")
    if not mismatch:
        print("note: no mismatch in this run, so every threshold offset is 0")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError, model.ModelError, spectrum.SpectrumError,
            subprocess.TimeoutExpired) as error:
        print(f"error: {error}")
        sys.exit(1)
