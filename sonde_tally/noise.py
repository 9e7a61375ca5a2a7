"""Noise arithmetic for the sampled first integrator."""

import math
import re

import numpy

BOLTZMANN = 1.380649e-23
MIM_DENSITY = 2e-15
MIM_EDGE = 0.15


def folding_factor(band_hz, sample_hz):
    """Fraction of sampled white noise that lands in the band: 2 fB / fs."""
    band_hz, sample_hz = float(band_hz), float(sample_hz)
    if not (math.isfinite(band_hz) and math.isfinite(sample_hz)) or band_hz <= 0 or sample_hz <= 0:
        raise ValueError(f"band {band_hz} Hz and sample rate {sample_hz} Hz must be positive")
    if band_hz >= sample_hz / 2:
        raise ValueError(f"band {band_hz} Hz is not below half the sample rate {sample_hz} Hz")
    return 2 * band_hz / sample_hz


def mim_capacitance(width_um, length_um):
    """Capacitance of one cap_mim_m3_1 unit, 2 fF/um2 on the drawn size plus the edge."""
    width_um, length_um = float(width_um), float(length_um)
    if not (math.isfinite(width_um) and math.isfinite(length_um)) or width_um <= 0 or length_um <= 0:
        raise ValueError(f"MIM size {width_um} x {length_um} um must be positive")
    return MIM_DENSITY * (width_um + MIM_EDGE) * (length_um + MIM_EDGE)


def parasitic_factor(capacitance, parasitic):
    """Power factor (1 + Cp/Cs)^2 of a parasitic Cp on the sampling capacitor's top plate.

    The noise sampled on the top plate reaches the integrator with the charge of Cs + Cp and is
    referred to the input through Cs, so its voltage grows by (Cs + Cp)/Cs. Taking that voltage
    as kT/Cs, not kT/(Cs + Cp), makes the product an upper bound by a further (1 + Cp/Cs)."""
    capacitance, parasitic = float(capacitance), float(parasitic)
    if not (math.isfinite(capacitance) and math.isfinite(parasitic)):
        raise ValueError("the parasitic factor needs finite capacitances")
    if capacitance <= 0 or parasitic < 0:
        raise ValueError(f"the parasitic factor needs Cs > 0 and Cp >= 0 (got {capacitance}, {parasitic})")
    return (1 + parasitic / capacitance) ** 2


def ktc_power(capacitance, temp_c, osr, parasitic=0.0):
    """In-band kT/C power of a differential integrator input, 4kT/(Cs OSR) (1 + Cp/Cs)^2.

    Each side samples twice a cycle (2kT/Cs), and the two sides add in power."""
    capacitance, temp_c, osr = float(capacitance), float(temp_c), float(osr)
    if not all(math.isfinite(value) for value in (capacitance, temp_c, osr)):
        raise ValueError("kT/C needs finite capacitance, temperature and OSR")
    if capacitance <= 0 or osr < 1 or temp_c <= -273.15:
        raise ValueError(f"kT/C needs C > 0, OSR >= 1 and T above 0 K (got {capacitance}, {osr}, {temp_c})")
    kelvin = temp_c + 273.15
    return 2 * (2 * BOLTZMANN * kelvin / (capacitance * osr)) * parasitic_factor(capacitance, parasitic)


def capacitance_from_current(current, freq_hz, amplitude):
    """Capacitance that carries an AC current of imaginary part current at freq_hz for a drive of amplitude."""
    current, freq_hz, amplitude = float(current), float(freq_hz), float(amplitude)
    if not all(math.isfinite(value) for value in (current, freq_hz, amplitude)):
        raise ValueError("capacitance needs a finite current, frequency and drive")
    if freq_hz <= 0 or amplitude <= 0:
        raise ValueError(f"capacitance needs a positive frequency and drive (got {freq_hz}, {amplitude})")
    return abs(current) / (2 * math.pi * freq_hz * amplitude)


def read_currents(log, names):
    """Named AC currents, in amperes, from lines 'current NAME VALUE' of an ngspice log."""
    found = {}
    for match in re.finditer(r"(?m)^current\s+(\w+)\s+(\S+)\s*$", log):
        if match[1] in found:
            raise ValueError(f"current {match[1]} is printed twice")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise ValueError(f"current {match[1]} is not a number: {match[2]}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the log has no current {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name]) or found[name] == 0]
    if bad:
        raise ValueError(f"current {', '.join(bad)} is zero or not finite")
    return {name: found[name] for name in names}


def integrate_psd(freq, psd, low, high):
    """Integral of a one-sided density (V2/Hz) from low to high, power law between points."""
    freq = numpy.asarray(freq, dtype=float)
    psd = numpy.asarray(psd, dtype=float)
    if freq.ndim != 1 or freq.shape != psd.shape or len(freq) < 2:
        raise ValueError("frequency and density must be equal 1-D arrays of two points or more")
    if not (numpy.all(numpy.isfinite(freq)) and numpy.all(numpy.isfinite(psd))):
        raise ValueError("non-finite frequency or density")
    if numpy.any(freq <= 0) or numpy.any(numpy.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if numpy.any(psd < 0):
        raise ValueError("negative noise density")
    if not (freq[0] <= low < high <= freq[-1]):
        raise ValueError(f"band {low} to {high} Hz is outside the sweep {freq[0]} to {freq[-1]} Hz")

    # Cut the sweep to the band, interpolating the ends on log scales
    inside = (freq > low) & (freq < high)
    points = numpy.concatenate(([low], freq[inside], [high]))
    values = numpy.concatenate(([_loglog(freq, psd, low)], psd[inside], [_loglog(freq, psd, high)]))

    # Sum power-law segments, or trapezoids where a density is zero
    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def _loglog(freq, psd, at):
    index = int(numpy.clip(numpy.searchsorted(freq, at), 1, len(freq) - 1))
    f1, f2, s1, s2 = freq[index - 1], freq[index], psd[index - 1], psd[index]
    if s1 <= 0 or s2 <= 0:
        return float(numpy.interp(at, [f1, f2], [s1, s2]))
    return float(s1 * (s2 / s1) ** (math.log(at / f1) / math.log(f2 / f1)))


def sampling_capacitance(netlist, cell, port_index=0):
    """Sum of the cap_mim_m3_1 units of a subcircuit that touch one of its ports (Cs of one side)."""
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    ports = match[1].split()
    ports = [port for port in ports if "=" not in port]
    if port_index >= len(ports):
        raise ValueError(f"{cell} has no port {port_index}")
    port = ports[port_index].lower()
    total, units = 0.0, 0
    for line in match[2].splitlines():
        fields = line.split()
        if len(fields) < 4 or not re.search(r"cap_mim_m3_1$", fields[3], re.I):
            continue
        if port not in (fields[1].lower(), fields[2].lower()):
            continue
        sizes = dict(re.findall(r"(?i)\b(W|L)\s*=\s*([0-9.eE+-]+)", line))
        sizes = {key.upper(): value for key, value in sizes.items()}
        if "W" not in sizes or "L" not in sizes:
            raise ValueError(f"{cell}: MIM unit without W and L: {line.strip()}")
        try:
            total += mim_capacitance(float(sizes["W"]), float(sizes["L"]))
        except ValueError as error:
            raise ValueError(f"{cell}: unreadable MIM size in {line.strip()} ({error})") from None
        units += 1
    if units == 0:
        raise ValueError(f"{cell}: no cap_mim_m3_1 unit on port {port}")
    return total, units
