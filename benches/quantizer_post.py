#!/usr/bin/env python3
"""Quantizer thresholds, latched changes and decision timing from the ramp bench."""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sonde_tally import quantizer, waves  # noqa: E402

OUTPUTS = [f"th{k}" for k in range(7)]
STRONGARMS = [(f"xquant.xc{k}.outl", f"xquant.xc{k}.outr") for k in range(7)]
INPUTS = ["up", "un", "y1p", "y1n", "y2p", "y2n"]
PERIOD = 976.6e-9
MEASURE_START = 3 * PERIOD
INPUT_LEAD = 1e-9
GROUP_RESOLUTION = quantizer.FULL_SCALE / 28


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"quantizer_post: reading {run / 'quantizer.dat'}")
    names = [*INPUTS, "lat", "p1d", *OUTPUTS, *(name for pair in STRONGARMS for name in pair)]
    wave = waves.read_wrdata(run / "quantizer.dat", names)
    time = wave["time"]

    # Find the latch pulses of the measured cycles
    pulses = quantizer.latch_pulses(time, wave["lat"], wave["p1d"], vdd)
    pulses = pulses[pulses[:, 0] >= MEASURE_START]
    if len(pulses) < 2:
        raise ValueError("fewer than two latch pulses after the start of the ramps")
    print(f"quantizer_post: {len(pulses)} latch pulses")

    # Rebuild the ideal sum w = u + 2 y1 + y2 just before each latch
    before = pulses[:, 0] - INPUT_LEAD
    u, y1, y2 = (waves.sample(time, wave[p] - wave[n], before) for p, n in zip(INPUTS[::2], INPUTS[1::2]))
    w = u + 2 * y1 + y2
    groups = quantizer.group_levels([y1, y2], GROUP_RESOLUTION)
    print(f"quantizer_post: {len(numpy.unique(groups))} settings of y1 and y2")

    # Time each comparator's decision and look for latched changes
    decided, changed, undecided, strobed = [], [], [], []
    for output, (outl, outr) in zip(OUTPUTS, STRONGARMS):
        result = quantizer.comparator_cycles(time, pulses, wave[outl], wave[outr], wave[output], vdd)
        for store, value in zip((decided, changed, undecided, strobed), result):
            store.append(value)
    decided, changed, undecided, strobed = map(numpy.array, (decided, changed, undecided, strobed))
    margin, worst_pulse = quantizer.decision_margin(pulses, decided)
    slowest = float((decided - pulses[:, 0]).max())

    # Extract every threshold in reach of each setting
    ideal = quantizer.ideal_thresholds()
    step = ideal[1] - ideal[0]
    errors, misplaced = quantizer.threshold_errors(w, strobed, groups, ideal, step)
    if any(len(found) == 0 for found in errors):
        raise ValueError("a threshold was not crossed in any setting")

    # Fit the gain on the setting that crosses all seven thresholds
    complete = set.intersection(*({group for group, _ in found} for found in errors))
    if not complete:
        raise ValueError("no setting of y1 and y2 crosses all seven thresholds")
    rest = min(complete, key=lambda group: numpy.abs(y1[groups == group]).mean())
    measured = numpy.array([ideal[k] + step * dict(found)[rest] for k, found in enumerate(errors)])
    gain, offset = quantizer.gain_fit(measured, ideal)

    # Report the worst error of each threshold
    worst = []
    for k, found in enumerate(errors):
        group, error = max(found, key=lambda item: abs(item[1]))
        worst.append(error)
        print(f"threshold{k}_error_step = {error:.4f}")
        print(f"threshold{k}_settings = {len(found)}")
    print(f"max_error_step = {numpy.max(numpy.abs(worst)):.4f}")
    print(f"gain = {gain:.4f}")
    print(f"offset_mv = {1e3 * offset:.2f}")
    print(f"misplaced_decisions = {misplaced}")
    print(f"latched_changes = {int(numpy.count_nonzero(changed))}")
    print(f"undecided = {int(numpy.count_nonzero(undecided))}")
    print(f"decision_ns = {1e9 * slowest:.3f}")
    print(f"decision_margin_ns = {1e9 * margin:.3f}")
    print(f"quantizer_post: worst margin at the pulse of {1e6 * pulses[worst_pulse, 0]:.3f} us")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        print(f"quantizer_post: {error}", file=sys.stderr)
        sys.exit(1)
