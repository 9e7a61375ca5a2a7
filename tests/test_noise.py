# Noise arithmetic tests

import math

import numpy
import pytest

from sonde_tally import noise

K = 1.380649e-23


def test_folding_factor_known_answer():
    print("noise: 8 kHz band at 1.024 MHz folds 1/64 of the power")
    assert noise.folding_factor(8e3, 1.024e6) == pytest.approx(1 / 64, rel=1e-12)


def test_ktc_plan_figure():
    print("noise: kT/C of 1.05 pF at OSR 64 and 85 C is 17.1 uV")
    power = noise.ktc_power(1.05e-12, 85.0, 64)
    assert power == pytest.approx(4 * K * 358.15 / (1.05e-12 * 64), rel=1e-9)
    assert math.sqrt(power) * 1e6 == pytest.approx(17.12, abs=0.05)


def test_mim_unit():
    print("noise: an 8.51 um square MIM unit is 150 fF")
    assert noise.mim_capacitance(8.51, 8.51) == pytest.approx(150e-15, rel=1e-3)


def test_integrate_white_and_flicker():
    print("noise: white and 1/f densities integrate to their closed forms")
    freq = numpy.logspace(0, 9, 181)
    assert noise.integrate_psd(freq, numpy.full_like(freq, 4e-16), 10, 8e3) == pytest.approx(4e-16 * 7990, rel=1e-9)
    assert noise.integrate_psd(freq, 1e-12 / freq, 10, 8e3) == pytest.approx(1e-12 * math.log(800), rel=1e-9)


def test_integrate_single_pole():
    print("noise: a single-pole density integrates to S f0 pi/2")
    freq = numpy.logspace(0, 12, 1201)
    psd = 1e-16 / (1 + (freq / 1e6) ** 2)
    assert noise.integrate_psd(freq, psd, 1, 1e12) == pytest.approx(1e-16 * 1e6 * math.pi / 2, rel=2e-3)


@pytest.mark.parametrize("freq, psd, low, high", [
    ([10, 100, 1000], [1e-16, float("nan"), 1e-16], 10, 1000),
    ([10, 100, 1000], [1e-16, -1e-16, 1e-16], 10, 1000),
    ([10, 10, 1000], [1e-16, 1e-16, 1e-16], 10, 1000),
    ([10, 100, 1000], [1e-16, 1e-16], 10, 1000),
    ([10, 100, 1000], [1e-16, 1e-16, 1e-16], 1, 1000),
    ([], [], 10, 1000),
])
def test_integrate_rejects_garbled(freq, psd, low, high):
    print("noise: garbled density is refused")
    with pytest.raises(ValueError):
        noise.integrate_psd(freq, psd, low, high)


@pytest.mark.parametrize("call", [
    lambda: noise.folding_factor(600e3, 1.024e6),
    lambda: noise.folding_factor(-8e3, 1.024e6),
    lambda: noise.ktc_power(0, 27, 64),
    lambda: noise.ktc_power(float("nan"), 27, 64),
    lambda: noise.mim_capacitance(-1, 8.51),
])
def test_arithmetic_rejects_bad_input(call):
    print("noise: impossible arguments are refused")
    with pytest.raises(ValueError):
        call()


NETLIST = """* two units on the top plate
.subckt dac_caps stp stn bp0 bn0 fip fin fop fon VSSA
XCSp0 stp bp0 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 MF=1 m=1
XCSp1 stp bp1
+ sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 MF=1 m=1
XCIp0 fip fop sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
.ends
"""


def test_sampling_capacitance_reads_units():
    print("noise: Cs is the sum of the units on the top-plate port")
    total, units = noise.sampling_capacitance(NETLIST, "dac_caps")
    assert units == 2
    assert total == pytest.approx(2 * 2e-15 * 8.66 ** 2, rel=1e-9)


@pytest.mark.parametrize("text, cell", [
    (NETLIST, "nokit_caps"),
    (NETLIST.replace("W=8.51 L=8.51", "W=8.51"), "dac_caps"),
    (NETLIST.replace("W=8.51", "W=abc"), "dac_caps"),
    (NETLIST.replace("stp bp", "xx bp"), "dac_caps"),
    ("", "dac_caps"),
])
def test_sampling_capacitance_rejects_garbled(text, cell):
    print("noise: a missing or garbled capacitor netlist is refused")
    with pytest.raises(ValueError):
        noise.sampling_capacitance(text, cell)


def test_parasitic_factor_known_answer():
    print("noise: 150 fF on a 1 pF top plate gives (1.15)^2")
    assert noise.parasitic_factor(1e-12, 0.15e-12) == pytest.approx(1.3225, rel=1e-12)
    assert noise.parasitic_factor(0.15e-12, 1e-12) == pytest.approx((1 + 1 / 0.15) ** 2, rel=1e-12)
    assert noise.parasitic_factor(1e-12, 0.0) == 1.0


def test_ktc_with_parasitic():
    print("noise: kT/C grows by the parasitic factor, and is unchanged without one")
    plain = noise.ktc_power(1.1e-12, 27.0, 64)
    assert plain == pytest.approx(4 * K * 300.15 / (1.1e-12 * 64), rel=1e-9)
    assert noise.ktc_power(1.1e-12, 27.0, 64, 0.16e-12) == pytest.approx(plain * (1 + 0.16 / 1.1) ** 2, rel=1e-12)


def test_capacitance_from_current():
    print("noise: 1 pF driven with 0.5 V at 1 MHz carries 3.14 uA")
    current = 2 * math.pi * 1e6 * 0.5 * 1e-12
    assert noise.capacitance_from_current(current, 1e6, 0.5) == pytest.approx(1e-12, rel=1e-12)
    assert noise.capacitance_from_current(-current, 1e6, 0.5) == pytest.approx(1e-12, rel=1e-12)
    assert noise.capacitance_from_current(current, 2e6, 0.5) == pytest.approx(0.5e-12, rel=1e-12)


@pytest.mark.parametrize("call", [
    lambda: noise.parasitic_factor(1e-12, -1e-15),
    lambda: noise.parasitic_factor(0, 1e-15),
    lambda: noise.parasitic_factor(1e-12, float("nan")),
    lambda: noise.ktc_power(1e-12, 27, 64, -1e-15),
    lambda: noise.capacitance_from_current(1e-6, 0, 0.5),
    lambda: noise.capacitance_from_current(1e-6, 1e6, 0),
    lambda: noise.capacitance_from_current(float("inf"), 1e6, 0.5),
])
def test_capacitance_arithmetic_rejects_bad_input(call):
    print("noise: impossible capacitances are refused")
    with pytest.raises(ValueError):
        call()


LOG = """Circuit: First integrator sampling network
current sampling -3.456e-06
current top_plate 3.958e-06
"""


def test_read_currents():
    print("noise: the AC currents are read by name")
    currents = noise.read_currents(LOG, ["sampling", "top_plate"])
    assert currents == {"sampling": -3.456e-06, "top_plate": 3.958e-06}


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("current top_plate", "current other"),
    LOG.replace("3.958e-06", "3.9x8e-06"),
    LOG.replace("3.958e-06", "0"),
    LOG.replace("3.958e-06", "nan"),
    LOG + "current sampling 1e-06\n",
])
def test_read_currents_rejects_garbled(text):
    print("noise: a missing, repeated or garbled current is refused")
    with pytest.raises(ValueError):
        noise.read_currents(text, ["sampling", "top_plate"])
