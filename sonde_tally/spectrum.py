"""In-band SNDR and SFDR of a modulator record."""

import math

import numpy

# Four-term Blackman-Harris window: sidelobes below -92 dB, main lobe 4 bins either side
WINDOW_TERMS = (0.35875, -0.48829, 0.14128, -0.01168)

# Count one bin more than the main lobe as signal, so that a tone a fraction of a bin off
# coherence still leaves no lobe in the noise.
SIGNAL_HALF_WIDTH = 5
DC_BINS = 5
SPUR_HALF_WIDTH = 4
LOW_HZ = 10.0
MINIMUM_SAMPLES = 64


class SpectrumError(ValueError):
    """A record or a setting that cannot be measured."""


def _finite_number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, numpy.integer, numpy.floating)):
        raise SpectrumError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise SpectrumError(f"{name} must be finite, got {value!r}")
    return float(value)


def check_record(levels, samples=None):
    """Return the last `samples` values of the record as floats, or raise on a garbled record."""
    if levels is None:
        raise SpectrumError("no record")
    if isinstance(levels, (str, bytes)):
        raise SpectrumError("record is text, not numbers")
    try:
        array = numpy.asarray(levels, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError("record holds a value that is not a number") from error
    if array.ndim != 1:
        raise SpectrumError(f"record must be one-dimensional, got shape {array.shape}")
    bad = numpy.flatnonzero(~numpy.isfinite(array))
    if bad.size:
        raise SpectrumError(f"record holds {bad.size} values that are not finite, first at {bad[0]}")
    if samples is None:
        samples = array.size
    if isinstance(samples, bool) or not isinstance(samples, (int, numpy.integer)):
        raise SpectrumError(f"samples must be an integer, got {samples!r}")
    if samples < MINIMUM_SAMPLES:
        raise SpectrumError(f"a record of {samples} samples is too short, at least {MINIMUM_SAMPLES} needed")
    if array.size < samples:
        raise SpectrumError(f"record holds {array.size} samples, {samples} asked")
    return array[array.size - samples:]


def window(samples):
    """Blackman-Harris window of the given length, periodic so that a coherent tone stays in its lobe."""
    phase = 2.0 * numpy.pi * numpy.arange(samples) / samples
    return sum(term * numpy.cos(order * phase) for order, term in enumerate(WINDOW_TERMS))


def power_spectrum(levels):
    """One-sided power a bin, scaled so that the bins of a sine's lobe add up to its power."""
    samples = levels.size
    taper = window(samples)
    spectrum = numpy.abs(numpy.fft.rfft(levels * taper)) ** 2 / (samples * numpy.sum(taper ** 2))
    spectrum[1:] *= 2.0
    if samples % 2 == 0:
        spectrum[-1] /= 2.0
    return spectrum


def _bins(samples, sample_hz, band_hz, tone_hz, low_hz):
    sample_hz = _finite_number("sample_hz", sample_hz)
    band_hz = _finite_number("band_hz", band_hz)
    tone_hz = _finite_number("tone_hz", tone_hz)
    low_hz = _finite_number("low_hz", low_hz)
    if sample_hz <= 0:
        raise SpectrumError(f"sample_hz must be positive, got {sample_hz}")
    if not 0 <= low_hz < band_hz <= sample_hz / 2:
        raise SpectrumError(f"band {low_hz} to {band_hz} Hz does not lie within 0 to {sample_hz / 2} Hz")
    resolution = sample_hz / samples

    # Place the band, the DC bins and the tone's lobe
    first = max(math.ceil(low_hz / resolution - 1e-9), 0)
    last = math.floor(band_hz / resolution + 1e-9)
    tone = round(tone_hz / resolution)
    if not low_hz <= tone_hz <= band_hz:
        raise SpectrumError(f"tone {tone_hz} Hz lies outside the band {low_hz} to {band_hz} Hz")
    if tone - SIGNAL_HALF_WIDTH < DC_BINS:
        raise SpectrumError(f"tone {tone_hz} Hz is bin {tone} of {samples} samples, too close to DC; "
                            f"a longer record is needed")
    if tone + SIGNAL_HALF_WIDTH > last:
        raise SpectrumError(f"tone {tone_hz} Hz is bin {tone}, too close to the band edge at bin {last}")
    band = numpy.zeros(samples // 2 + 1, dtype=bool)
    band[first:last + 1] = True
    signal = numpy.zeros_like(band)
    signal[tone - SIGNAL_HALF_WIDTH:tone + SIGNAL_HALF_WIDTH + 1] = True
    noise = band.copy()
    noise[:DC_BINS] = False
    noise[signal] = False
    return band, signal, noise


def sndr_db(levels, sample_hz, band_hz, tone_hz, samples=None, low_hz=LOW_HZ):
    """Signal to noise and distortion in the band, in dB.

    The noise and distortion is the power of the band's bins outside the DC and signal bins,
    scaled up to the whole band by the count of bins, so white noise is measured without bias.
    """
    array = check_record(levels, samples)
    band, signal, noise = _bins(array.size, sample_hz, band_hz, tone_hz, low_hz)
    spectrum = power_spectrum(array)
    signal_power = spectrum[signal].sum()
    noise_power = spectrum[noise].sum() * band.sum() / noise.sum()
    if signal_power <= 0:
        raise SpectrumError(f"record holds no tone at {tone_hz} Hz")
    if noise_power <= 0:
        raise SpectrumError("record holds no noise in the band, its SNDR is not finite")
    return 10.0 * math.log10(signal_power / noise_power)


def sfdr_db(levels, sample_hz, band_hz, tone_hz, samples=None, low_hz=LOW_HZ):
    """Signal to the largest in-band spur, in dB.

    The spur is the largest bin outside the DC and signal bins, with its lobe's bins added.
    """
    array = check_record(levels, samples)
    band, signal, noise = _bins(array.size, sample_hz, band_hz, tone_hz, low_hz)
    spectrum = power_spectrum(array)
    signal_power = spectrum[signal].sum()
    if signal_power <= 0:
        raise SpectrumError(f"record holds no tone at {tone_hz} Hz")

    # Find the largest spur and add its lobe
    candidates = numpy.flatnonzero(noise)
    peak = candidates[numpy.argmax(spectrum[candidates])]
    lobe = numpy.zeros_like(noise)
    lobe[max(peak - SPUR_HALF_WIDTH, 0):peak + SPUR_HALF_WIDTH + 1] = True
    spur_power = spectrum[lobe & noise].sum()
    if spur_power <= 0:
        raise SpectrumError("record holds no spur in the band, its SFDR is not finite")
    return 10.0 * math.log10(signal_power / spur_power)
