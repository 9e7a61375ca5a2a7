# Ideal model's SQNR for a -3 dBFS 1 kHz tone

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sonde_tally import model, spectrum  # noqa: E402

SAMPLES = 65536
SAMPLE_HZ = 1.024e6
BAND_HZ = 8000.0
TONE_HZ = 1000.0
AMPLITUDE_DBFS = -3.0


def main():
    folder = ROOT / "build" / "model_ideal"
    print(f"model-ideal: {SAMPLES} samples of a {AMPLITUDE_DBFS:g} dBFS {TONE_HZ:g} Hz tone, "
          f"every non-ideality off, DWA on, in {folder.relative_to(ROOT)}", flush=True)

    # Simulate
    started = time.monotonic()
    inputs = model.tone(SAMPLES, AMPLITUDE_DBFS, TONE_HZ, SAMPLE_HZ)
    codes = model.simulate(model.ideal_parameters(), inputs, dwa=True, folder=folder)
    print(f"model-ideal: Icarus took {time.monotonic() - started:.1f} s", flush=True)

    # Measure
    levels = (2.0 * codes - 7.0) / 7.0
    sqnr = spectrum.sndr_db(levels, SAMPLE_HZ, BAND_HZ, TONE_HZ)
    sfdr = spectrum.sfdr_db(levels, SAMPLE_HZ, BAND_HZ, TONE_HZ)
    print(f"sqnr_db = {sqnr:.2f}")
    print(f"sfdr_db = {sfdr:.2f}")
    print("note: model figures, from the real-number model with every non-ideality off, "
          "not from a transistor run; band 10 Hz to 8 kHz, Blackman-Harris window")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, spectrum.SpectrumError) as error:
        raise SystemExit(f"model-ideal: error: {error}")
