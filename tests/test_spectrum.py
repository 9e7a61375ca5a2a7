"""In-band SNDR and SFDR."""

import math

import numpy as np
import pytest

from sonde_tally.spectrum import SpectrumError, sfdr_db, sndr_db

SAMPLE_HZ = 1.024e6
BAND_HZ = 8000.0
LOW_HZ = 10.0
TONE_HZ = 1000.0
AMPLITUDE = 10.0 ** (-3.0 / 20.0)

# A long record keeps the spread of the noise estimate near 0.1 dB, well inside the 0.5 dB asked
LONG = 2 ** 20
SHORT = 2 ** 16


def sine(samples, amplitude=AMPLITUDE, frequency_hz=TONE_HZ, phase=0.0):
    cycles = round(frequency_hz * samples / SAMPLE_HZ)
    return amplitude * np.sin(2.0 * np.pi * cycles * np.arange(samples) / samples + phase)


def white_noise(samples, in_band_power, seed):
    # Spread the in-band power over the whole Nyquist range
    total = in_band_power * (SAMPLE_HZ / 2.0) / (BAND_HZ - LOW_HZ)
    return np.random.default_rng(seed).normal(0.0, math.sqrt(total), samples)


@pytest.mark.parametrize("snr_db, seed", [(30.0, 11), (50.0, 12), (70.0, 13), (93.0, 14), (110.0, 15)])
def test_known_sndr(snr_db, seed):
    signal_power = AMPLITUDE ** 2 / 2.0
    record = sine(LONG) + white_noise(LONG, signal_power / 10.0 ** (snr_db / 10.0), seed)
    measured = sndr_db(record, SAMPLE_HZ, BAND_HZ, TONE_HZ)
    print(f"sine with white noise for {snr_db:.1f} dB: measured {measured:.2f} dB")
    assert measured == pytest.approx(snr_db, abs=0.5)


def test_known_sndr_other_tone_and_amplitude():
    print("checking a -20 dBFS tone at 3 kHz and 60 dB")
    amplitude = 0.1
    record = sine(LONG, amplitude, 3000.0, 0.7)
    record = record + white_noise(LONG, amplitude ** 2 / 2.0 / 1.0e6, 21)
    measured = sndr_db(record, SAMPLE_HZ, BAND_HZ, 3000.0)
    print(f"measured {measured:.2f} dB")
    assert measured == pytest.approx(60.0, abs=0.5)


def test_out_of_band_noise_is_not_counted():
    print("checking that noise above the band leaves the SNDR alone")
    record = sine(LONG) + white_noise(LONG, AMPLITUDE ** 2 / 2.0 / 1.0e7, 31)
    spectrum = np.fft.rfft(np.random.default_rng(32).normal(0.0, 0.1, LONG))
    spectrum[: int(20000.0 * LONG / SAMPLE_HZ)] = 0.0
    measured = sndr_db(record + np.fft.irfft(spectrum, LONG), SAMPLE_HZ, BAND_HZ, TONE_HZ)
    print(f"measured {measured:.2f} dB")
    assert measured == pytest.approx(70.0, abs=0.5)


def test_dc_offset_is_not_counted():
    print("checking that a DC offset is kept apart")
    record = 0.05 + sine(LONG) + white_noise(LONG, AMPLITUDE ** 2 / 2.0 / 1.0e8, 41)
    measured = sndr_db(record, SAMPLE_HZ, BAND_HZ, TONE_HZ)
    print(f"measured {measured:.2f} dB")
    assert measured == pytest.approx(80.0, abs=0.5)


def test_last_samples_are_taken():
    print("checking that samples= takes the end of a longer record")
    start = np.full(1000, 0.9)
    record = np.concatenate([start, sine(SHORT) + white_noise(SHORT, AMPLITUDE ** 2 / 2.0 / 1.0e5, 51)])
    measured = sndr_db(record, SAMPLE_HZ, BAND_HZ, TONE_HZ, samples=SHORT)
    print(f"measured {measured:.2f} dB")
    assert measured == pytest.approx(50.0, abs=1.0)


def test_known_sfdr():
    print("checking a sine with one harmonic 80 dB down")
    record = sine(SHORT) + sine(SHORT, AMPLITUDE * 1e-4, 3000.0, 0.3)
    record = record + white_noise(SHORT, AMPLITUDE ** 2 / 2.0 / 1.0e12, 61)
    measured = sfdr_db(record, SAMPLE_HZ, BAND_HZ, TONE_HZ)
    print(f"measured {measured:.2f} dB")
    assert measured == pytest.approx(80.0, abs=0.5)


@pytest.mark.parametrize("low_hz, high_hz", [(2000.0, 3000.0), (3000.0, 2000.0)])
def test_sfdr_takes_the_larger_spur_in_either_order(low_hz, high_hz):
    print(f"checking spurs of -75 dBc at {high_hz:.0f} Hz and -85 dBc at {low_hz:.0f} Hz")
    record = sine(SHORT)
    record = record + sine(SHORT, AMPLITUDE * 10.0 ** (-75.0 / 20.0), high_hz, 0.2)
    record = record + sine(SHORT, AMPLITUDE * 10.0 ** (-85.0 / 20.0), low_hz, 1.1)
    record = record + white_noise(SHORT, AMPLITUDE ** 2 / 2.0 / 1.0e12, 71)
    measured = sfdr_db(record, SAMPLE_HZ, BAND_HZ, TONE_HZ)
    print(f"measured {measured:.2f} dB")
    assert measured == pytest.approx(75.0, abs=0.5)


def test_sfdr_ignores_spurs_above_the_band():
    print("checking that a spur at 20 kHz is not counted")
    record = sine(SHORT) + sine(SHORT, AMPLITUDE * 1e-2, 20000.0) + sine(SHORT, AMPLITUDE * 1e-4, 5000.0)
    measured = sfdr_db(record, SAMPLE_HZ, BAND_HZ, TONE_HZ)
    print(f"measured {measured:.2f} dB")
    assert measured == pytest.approx(80.0, abs=0.5)


@pytest.mark.parametrize("measure", [sndr_db, sfdr_db])
def test_short_record_is_rejected(measure):
    print(f"checking that {measure.__name__} rejects a record shorter than asked")
    with pytest.raises(SpectrumError, match="holds 1000 samples, 65536 asked"):
        measure(sine(1000), SAMPLE_HZ, BAND_HZ, TONE_HZ, samples=SHORT)
    with pytest.raises(SpectrumError, match="too close to DC"):
        measure(sine(4096), SAMPLE_HZ, BAND_HZ, TONE_HZ)


@pytest.mark.parametrize("measure", [sndr_db, sfdr_db])
@pytest.mark.parametrize("garble", ["nan", "inf", "-inf", "text", "string", "none"])
def test_garbled_record_is_rejected(measure, garble):
    print(f"checking that {measure.__name__} rejects a record with {garble}")
    record = list(sine(SHORT))
    if garble == "string":
        record = "0.1 0.2 0.3"
    elif garble == "none":
        record = None
    else:
        record[1234] = {"nan": math.nan, "inf": math.inf, "-inf": -math.inf, "text": "0.5x"}[garble]
    with pytest.raises(SpectrumError):
        measure(record, SAMPLE_HZ, BAND_HZ, TONE_HZ)


@pytest.mark.parametrize("setting", [
    {"sample_hz": math.nan},
    {"sample_hz": -1.0},
    {"band_hz": 600e3},
    {"tone_hz": 9000.0},
    {"tone_hz": "1000"},
])
def test_bad_settings_are_rejected(setting):
    print(f"checking that {setting} is rejected")
    arguments = {"sample_hz": SAMPLE_HZ, "band_hz": BAND_HZ, "tone_hz": TONE_HZ}
    arguments.update(setting)
    with pytest.raises(SpectrumError):
        sndr_db(sine(SHORT), **arguments)
