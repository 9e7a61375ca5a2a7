# Model parameters from block runs, then the model

import os
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sonde_tally import blocks, deck, model, model_blocks, search, spectrum  # noqa: E402

SAMPLE_HZ = 1.024e6
BAND_HZ = 8e3
TONE_HZ = 1e3
TONE_DBFS = -3.0
SAMPLES = 65536
PRE_ROLL = 256

# Input levels of the SNDR sweep at tt without mismatch, on a shorter record of whole tone cycles
SWEEP_DBFS = [-90, -80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1, 0]
SWEEP_SAMPLES = 16384
OVERLOAD_DROP_DB = 6.0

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


def level_sweep(parameters, folder, times):
    """SNDR with DWA on at each level of SWEEP_DBFS, written to level_sweep.csv."""
    rows = []
    for level in SWEEP_DBFS:
        tone = model.tone(SWEEP_SAMPLES, level, TONE_HZ, SAMPLE_HZ)
        inputs = numpy.concatenate([tone[-PRE_ROLL:], tone])
        codes = blocks.timed(f"model sweep {level}", lambda: model.simulate(
            parameters, inputs, dwa=True, folder=folder / "model_sweep"), times, "model")
        levels = model_blocks.levels(codes[PRE_ROLL:PRE_ROLL + SWEEP_SAMPLES])
        rows.append((level, spectrum.sndr_db(levels, SAMPLE_HZ, BAND_HZ, TONE_HZ, samples=SWEEP_SAMPLES)))
    (folder / "level_sweep.csv").write_text("level_dbfs,sndr_db\n" + "".join(f"{a},{b:.3f}\n" for a, b in rows))
    return rows


def sweep_figures(rows):
    """Peak SNDR, dynamic range and overload level of a sweep.

    The dynamic range is the mean of SNDR less the level over the levels below the peak whose SNDR
    lies between 10 and 60 dB, where SNDR grows one for one with the level. The overload level is the first level
    above the peak's whose SNDR lies OVERLOAD_DROP_DB below the peak, or None within the sweep.
    """
    levels = numpy.array([level for level, _ in rows], dtype=float)
    sndr = numpy.array([value for _, value in rows])
    peak = int(numpy.argmax(sndr))
    linear = (sndr > 10) & (sndr < 60) & (levels < levels[peak])
    if not numpy.any(linear):
        raise ValueError("no level of the sweep gives an SNDR between 10 and 60 dB")
    dynamic_range = float(numpy.mean(sndr[linear] - levels[linear]))
    overload = None
    for index in range(peak + 1, len(rows)):
        if sndr[index] < sndr[peak] - OVERLOAD_DROP_DB:
            overload = float(levels[index])
            break
    return float(sndr[peak]), float(levels[peak]), dynamic_range, overload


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

    # Quantizer thresholds
    # Search once, with the sample's mismatch. The offset bench measures a comparator's mismatch
    # offset over 30 samples, and a second search here without mismatch doubled the run.
    thresholds, misplaced, changes, full_scale = search.thresholds(setting, folder, times, "model")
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

    # Sweep the input level at the typical corner without mismatch
    sweep = None
    if setting["corner"] == "tt" and not mismatch:
        print(f"model: SNDR sweep over {len(SWEEP_DBFS)} levels from {SWEEP_DBFS[0]} to {SWEEP_DBFS[-1]} dBFS, "
              f"{SWEEP_SAMPLES} samples each", flush=True)
        sweep = sweep_figures(level_sweep(parameters, folder, times))

    # Report the model's figures, then the parameters
    print(f"sndr_db = {sndr:.2f}")
    print(f"sndr_dwa_off_db = {sndr_off:.2f}")
    print(f"sfdr_db = {sfdr:.2f}")
    print("note: sndr_db, sndr_dwa_off_db and sfdr_db are figures of the real-number model, "
          f"{SAMPLES} samples of a {TONE_DBFS:g} dBFS {TONE_HZ:g} Hz tone, not of a transistor run")
    if sweep:
        peak, peak_level, dynamic_range, overload = sweep
        print(f"peak_sndr_db = {peak:.2f}")
        print(f"peak_level_dbfs = {peak_level:g}")
        print(f"dynamic_range_db = {dynamic_range:.2f}")
        if overload is None:
            print(f"note: the SNDR stays within {OVERLOAD_DROP_DB:g} dB of its peak up to {SWEEP_DBFS[-1]} dBFS")
        else:
            print(f"overload_dbfs = {overload:g}")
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
