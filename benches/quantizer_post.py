#!/usr/bin/env python3
"""Quantizer thresholds and gain from the ramp bench."""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sonde_tally import quantizer, waves  # noqa: E402

OUTPUTS = [f"th{i}" for i in range(7)]
RAMP_START = 6 * 976.6e-9
DECISION_DELAY = 15e-9


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"quantizer_post: reading {run / 'quantizer.dat'}")
    wave = waves.read_wrdata(run / "quantizer.dat", ["up", "un", "lat", *OUTPUTS])
    time = wave["time"]

    # Sample the input and the decisions at each latch edge of the ramp
    keep = time >= RAMP_START
    if numpy.count_nonzero(keep) < 2:
        raise ValueError("the waveform ends before the ramp starts")
    time = time[keep]
    outputs = [wave[name][keep] for name in OUTPUTS]
    edges, decisions = quantizer.decisions_at_latch(time, wave["lat"][keep], outputs, vdd, DECISION_DELAY)
    differential = waves.sample(time, wave["up"][keep] - wave["un"][keep], edges)
    print(f"quantizer_post: {len(edges)} decisions, input step {1e3 * numpy.median(numpy.diff(differential)):.2f} mV")

    # Extract each threshold
    ideal = quantizer.ideal_thresholds()
    measured = []
    misplaced = 0
    for name, row in zip(OUTPUTS, decisions):
        level, wrong = quantizer.threshold(differential, row)
        measured.append(level)
        misplaced += wrong
    measured = numpy.array(measured)

    # Fit the gain and find the worst threshold
    gain, offset = quantizer.gain_fit(measured, ideal)
    index, error = quantizer.worst_error(measured, ideal)
    delays = numpy.concatenate([quantizer.decision_times(time, edges, output, vdd, DECISION_DELAY)
                                for output in outputs])
    if len(delays) == 0:
        raise ValueError("no output changed during the ramp")

    for i, level in enumerate(measured):
        print(f"threshold{i}_v = {level:.5f}")
        print(f"threshold{i}_fs = {level / quantizer.FULL_SCALE:.5f}")
    print(f"gain = {gain:.4f}")
    print(f"offset_mv = {1e3 * offset:.2f}")
    print(f"max_error_mv = {1e3 * abs(error):.2f}")
    print(f"worst_threshold = {index}")
    print(f"misplaced_decisions = {misplaced}")
    print(f"decision_ns = {1e9 * delays.max():.3f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        print(f"quantizer_post: {error}", file=sys.stderr)
        sys.exit(1)
