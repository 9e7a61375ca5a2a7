"""Real-number model of the modulator."""

import dataclasses
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sonde_tally import model
from sonde_tally.meancode import mean_level
from sonde_tally.model import ModelError
from sonde_tally.spectrum import sfdr_db, sndr_db

SAMPLE_HZ = 1.024e6
BAND_HZ = 8000.0
TONE_HZ = 1000.0
SAMPLES = 65536
PRE_ROLL = 10
MEASURED = 256
THRESHOLDS = (2.0 * np.arange(7) - 6.0) / 7.0


def reference_loop(inputs, hold=3):
    # Run the ideal loop, integrators held through the first three cycles of the wake preset
    y1 = y2 = 0.0
    codes = []
    for n, u in enumerate(inputs):
        w = u + 2.0 * y1 + y2
        k = int(np.count_nonzero(w > THRESHOLDS))
        v = (150.0 * k - 150.0 * (7 - k)) / 1050.0
        if n >= hold:
            y1, y2 = y1 + (u - v), y2 + y1
        codes.append(k)
    return np.array(codes)


def reference_noise(seed, count):
    # Draw splitmix64 words and pair them through Box-Muller, as model/noise.sv does
    gamma = np.uint64(0x9E3779B97F4A7C15)
    with np.errstate(over="ignore"):
        z = np.uint64(seed) + np.arange(1, 2 * count + 1, dtype=np.uint64) * gamma
        z = (z ^ (z >> np.uint64(30))) * np.uint64(0xBF58476D1CE4E5B9)
        z = (z ^ (z >> np.uint64(27))) * np.uint64(0x94D049BB133111EB)
        z = z ^ (z >> np.uint64(31))
    uniform = ((z >> np.uint64(11)).astype(float) + 0.5) / 2.0 ** 53
    return np.sqrt(-2.0 * np.log(uniform[0::2])) * np.cos(2.0 * np.pi * uniform[1::2])


def levels(codes):
    return (2.0 * codes - 7.0) / 7.0


@pytest.fixture(scope="module")
def ideal_tone_run(tmp_path_factory):
    print(f"running the ideal model, -3 dBFS {TONE_HZ:.0f} Hz tone, {SAMPLES} samples, DWA on")
    inputs = model.tone(SAMPLES, -3.0, TONE_HZ, SAMPLE_HZ)
    codes = model.simulate(model.ideal_parameters(), inputs, dwa=True,
                           folder=tmp_path_factory.mktemp("ideal_tone"))
    return inputs, codes


# Parameter files

def test_parameters_round_trip(tmp_path):
    print("writing and reading back a parameter file")
    parameters = dataclasses.replace(model.ideal_parameters(), ota1_gain_db=63.25, units_ff=(151.0,) + (150.0,) * 6,
                                     noise_uvrms=31.5, seed=7)
    model.write_parameters(parameters, tmp_path / "parameters.txt")
    assert model.read_parameters(tmp_path / "parameters.txt") == parameters


def test_interface_example_is_read(tmp_path):
    print("reading the example of the interface, comments and all")
    text = """full_scale_v        = 0.8          # VREFP - VREFN at the pins
a1                  = 1.0          # sum of DAC units / sum of Ci units
a2                  = 1.0
ota1_gain_db        = 70
ota2_gain_db        = 70
int1_tau_ns         = 40
int1_slew_v_per_us  = 20
int1_time_ns        = 440
int2_tau_ns         = 80
int2_slew_v_per_us  = 10
int2_time_ns        = 440
thresholds_fs       = -0.857 -0.571 -0.286 0 0.286 0.571 0.857   # measured, at the sum w
units_ff            = 150 150 150 150 150 150 150
# a comment line
noise_uvrms         = 0
seed                = 1
"""
    (tmp_path / "parameters.txt").write_text(text)
    parameters = model.read_parameters(tmp_path / "parameters.txt")
    assert parameters.thresholds_fs[0] == -0.857 and parameters.int2_tau_ns == 80.0 and parameters.seed == 1


def garble(text, case):
    lines = text.splitlines()
    if case == "missing name":
        lines = [line for line in lines if not line.startswith("int2_tau_ns")]
    elif case == "text value":
        lines = [line.replace("= 440.0", "= fast") if line.startswith("int1_time_ns") else line for line in lines]
    elif case == "trailing text":
        lines = [line.replace("= 0.8", "= 0.8V") if line.startswith("full_scale_v") else line for line in lines]
    elif case == "nan":
        lines = [line.replace("= 1.0 ", "= nan ") if line.startswith("a1 ") else line for line in lines]
    elif case == "short list":
        lines = [line.split("#")[0].split(" 150.0", 1)[0] + " 150.0" * 5 if line.startswith("units_ff") else line
                 for line in lines]
    elif case == "unknown name":
        lines.append("a3 = 1.0")
    elif case == "twice":
        lines.append("a2 = 1.0")
    return "\n".join(lines) + "\n"


CASES = ["missing name", "text value", "trailing text", "nan", "short list", "unknown name", "twice"]


@pytest.mark.parametrize("case", CASES)
def test_python_rejects_a_bad_parameter_file(tmp_path, case):
    print(f"checking that read_parameters rejects a file with a {case}")
    model.write_parameters(model.ideal_parameters(), tmp_path / "good.txt")
    bad = garble((tmp_path / "good.txt").read_text(), case)
    assert bad != (tmp_path / "good.txt").read_text()
    (tmp_path / "bad.txt").write_text(bad)
    with pytest.raises(ModelError):
        model.read_parameters(tmp_path / "bad.txt")


@pytest.mark.parametrize("case", CASES)
def test_model_rejects_a_bad_parameter_file(tmp_path, case):
    print(f"checking that the SystemVerilog bench rejects a file with a {case}")
    binary = model.compile_model(tmp_path)
    model.write_parameters(model.ideal_parameters(), tmp_path / "good.txt")
    (tmp_path / "bad.txt").write_text(garble((tmp_path / "good.txt").read_text(), case))
    (tmp_path / "inputs.txt").write_text("0.1\n" * 20)
    for name, should_pass in (("good.txt", True), ("bad.txt", False)):
        run = subprocess.run(["vvp", "-n", str(binary), f"+parameters={tmp_path / name}",
                              f"+inputs={tmp_path / 'inputs.txt'}", f"+codes={tmp_path / 'codes.txt'}", "+dwa=1"],
                             capture_output=True, text=True)
        print(run.stdout.strip().splitlines()[0])
        assert (run.returncode == 0) == should_pass, run.stdout
        assert ("model_tb error" in run.stdout) != should_pass


@pytest.mark.parametrize("field, value", [
    ("full_scale_v", 0.0), ("int1_slew_v_per_us", -1.0), ("int2_tau_ns", math.inf), ("a1", math.nan),
    ("units_ff", (150.0,) * 6), ("units_ff", (0.0,) + (150.0,) * 6), ("seed", 1.5), ("seed", -1),
    ("noise_uvrms", "30"),
])
def test_bad_values_are_rejected(tmp_path, field, value):
    print(f"checking that {field} = {value!r} is rejected")
    parameters = dataclasses.replace(model.ideal_parameters(), **{field: value})
    with pytest.raises(ModelError):
        model.write_parameters(parameters, tmp_path / "parameters.txt")
    with pytest.raises(ModelError):
        model.simulate(parameters, [0.0] * 10, folder=tmp_path)


# Runs that fail

def test_missing_icarus_is_an_error(tmp_path, monkeypatch):
    print("checking that a missing iverilog fails the run")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="iverilog not found"):
        model.simulate(model.ideal_parameters(), [0.0] * 10, folder=tmp_path)


def test_compile_error_is_an_error(tmp_path, monkeypatch):
    print("checking that a source that does not compile fails the run")
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (input logic a);\n  assign b = ;\nendmodule\n")
    monkeypatch.setattr(model, "SOURCES", model.SOURCES + [broken])
    with pytest.raises(ModelError, match="iverilog failed"):
        model.simulate(model.ideal_parameters(), [0.0] * 10, folder=tmp_path)


@pytest.mark.parametrize("inputs", [[], [0.1, math.nan], [0.1, math.inf], "0.1 0.2", [0.1, "x"]])
def test_bad_inputs_are_rejected(tmp_path, inputs):
    print(f"checking that inputs {inputs!r} are rejected")
    with pytest.raises(ModelError):
        model.simulate(model.ideal_parameters(), inputs, folder=tmp_path)


def test_garbled_input_file_fails_the_bench(tmp_path):
    print("checking that the bench stops on an input line that is not a number")
    binary = model.compile_model(tmp_path)
    model.write_parameters(model.ideal_parameters(), tmp_path / "parameters.txt")
    (tmp_path / "inputs.txt").write_text("0.1\n0.2\n0.3x\n0.4\n")
    run = subprocess.run(["vvp", "-n", str(binary), f"+parameters={tmp_path / 'parameters.txt'}",
                          f"+inputs={tmp_path / 'inputs.txt'}", f"+codes={tmp_path / 'codes.txt'}", "+dwa=1"],
                         capture_output=True, text=True)
    print(run.stdout.strip().splitlines()[0])
    assert run.returncode != 0 and "line 4 is not a number" in run.stdout


@pytest.mark.parametrize("text, message", [
    ("3\n4\n", "wrote 2 codes for 3 inputs"),
    ("3\n4\n5\n6\n", "wrote 4 codes for 3 inputs"),
    ("3\n8\n5\n", "outside 0 to 7"),
    ("3\n-1\n5\n", "outside 0 to 7"),
    ("3\nx\n5\n", "not an integer"),
])
def test_bad_code_files_are_rejected(tmp_path, text, message):
    print(f"checking that a code file {text!r} is rejected")
    (tmp_path / "codes.txt").write_text(text)
    with pytest.raises(ModelError, match=message):
        model.read_codes(tmp_path / "codes.txt", 3)


# Known answers

def test_ideal_model_matches_the_loop_equations(tmp_path):
    print("comparing the ideal model, DWA off and on, with the loop equations code for code")
    inputs = 0.9 * model.tone(4096, 0.0, 3000.0, SAMPLE_HZ) + 0.02
    expected = reference_loop(inputs)
    for dwa in (False, True):
        codes = model.simulate(model.ideal_parameters(), inputs, dwa=dwa, folder=tmp_path)
        print(f"DWA {'on' if dwa else 'off'}: {np.count_nonzero(codes != expected)} codes differ of {len(codes)}")
        assert np.array_equal(codes, expected)


@pytest.mark.parametrize("dcin", [-0.7, -0.55, 0.0, 0.3, 0.7])
def test_ideal_model_gives_the_mean_of_a_dc_input(tmp_path, dcin):
    codes = model.simulate(model.ideal_parameters(), [dcin] * (PRE_ROLL + MEASURED), folder=tmp_path)
    mean = mean_level(codes, PRE_ROLL, MEASURED)
    print(f"dcin {dcin:+.3f}: mean level {mean:+.5f} over {MEASURED} cycles after {PRE_ROLL}")
    assert abs(mean - dcin) <= 1.0 / 256.0


def test_wake_preset_holds_the_integrators(tmp_path):
    print("checking that the first three cycles quantize the input alone")
    codes = model.simulate(model.ideal_parameters(), [0.5] * 6, folder=tmp_path)
    print(f"codes {codes.tolist()}")
    assert codes.tolist()[:4] == [5, 5, 5, 5] and codes[4] == 6


def test_noise_is_the_seeded_sequence(tmp_path):
    print("checking the model's noise against its sequence, and the sequence's in-band share")
    parameters = dataclasses.replace(model.ideal_parameters(), noise_uvrms=40.0, seed=12345)
    inputs = model.tone(4096, -3.0, 3000.0, SAMPLE_HZ)
    sigma = 40.0e-6 * math.sqrt(64.0) / parameters.full_scale_v
    codes = model.simulate(parameters, inputs, folder=tmp_path)
    expected = reference_loop(inputs + sigma * reference_noise(parameters.seed, len(inputs)))
    print(f"{np.count_nonzero(codes != expected)} codes differ of {len(codes)}")
    assert np.array_equal(codes, expected)
    again = model.simulate(parameters, inputs, folder=tmp_path)
    other = model.simulate(dataclasses.replace(parameters, seed=12346), inputs, folder=tmp_path)
    assert np.array_equal(codes, again) and not np.array_equal(codes, other)

    # Measure the in-band share of a long stretch of the sequence
    sequence = reference_noise(parameters.seed, 2 ** 22)
    power = np.abs(np.fft.rfft(sequence)) ** 2
    share = power[1:len(power) // 64].mean() / power[1:].mean() / 64.0 * sequence.var()
    print(f"sequence: deviation {sequence.std():.4f}, in-band share x 64 = {share * 64.0:.4f}")
    assert sequence.std() == pytest.approx(1.0, abs=0.002)
    assert share * 64.0 == pytest.approx(1.0, abs=0.02)


def run_integrator(tmp_path, settings, steps):
    # Drive model/integrator.sv alone with a list of inputs, one p2 pulse each
    names = ["ratio", "gain_db", "tau_ns", "slew_v_per_us", "time_ns", "full_scale_v"]
    lines = "\n".join(f"    .{name} ({float(settings[name])!r})," for name in names)
    pulses = "\n".join(f"    x = {value!r}; #1 p2 = 1; #1 p2 = 0; #1 $display(\"y = %.17g\", y);" for value in steps)
    bench = f"""`timescale 1ns / 1ps
module integrator_tb;
  logic p2 = 0;
  logic hold = 0;
  real x = 0.0;
  real y;
  integrator dut (
    .p2 (p2),
    .hold (hold),
    .x (x),
{lines}
    .y (y)
  );
  initial begin
    #1;
{pulses}
  end
endmodule
"""
    (tmp_path / "integrator_tb.sv").write_text(bench)
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "integrator.vvp"), str(tmp_path / "integrator_tb.sv"),
                    str(model.ROOT / "model" / "integrator.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "integrator.vvp")], capture_output=True, text=True, check=True)
    return [float(value) for value in run.stdout.split("y = ")[1:]]


def test_integrator_leakage(tmp_path):
    print("checking the integrator's finite-gain leakage at 40 dB and a ratio of 0.5")
    ideal = {"ratio": 0.5, "gain_db": 40.0, "tau_ns": 0.0, "slew_v_per_us": 1.0e9, "time_ns": 440.0,
             "full_scale_v": 0.8}
    outputs = run_integrator(tmp_path, ideal, [0.2, 0.0, 0.0])
    gain = 100.0
    pole = (1.0 + 1.0 / gain) / (1.0 + 1.5 / gain)
    step = 0.5 / (1.0 + 1.5 / gain)
    expected = [step * 0.2, pole * step * 0.2, pole ** 2 * step * 0.2]
    print(f"outputs {outputs}, expected {expected}")
    assert outputs == pytest.approx(expected, rel=1e-12)


def test_integrator_settling_and_slewing(tmp_path):
    print("checking linear settling, slewing then settling, and slewing alone")
    settings = {"ratio": 1.0, "gain_db": 400.0, "tau_ns": 40.0, "slew_v_per_us": 1.0, "time_ns": 440.0,
                "full_scale_v": 0.8}
    outputs = run_integrator(tmp_path, settings, [0.04, -0.04, 0.5, -0.5, 1.0])

    # Settle steps of 0.032 V, inside the 0.04 V linear range, for 11 tau
    expected = [0.04 * (1.0 - math.exp(-11.0))]
    expected.append(expected[-1] - 0.04 + 0.04 * math.exp(-11.0))

    # Slew 0.4 V steps for (0.4 - 0.04) V at 1 V/us = 360 ns, then settle 0.04 V for 80 ns
    expected.append(expected[-1] + 0.5 - 0.05 * math.exp(-2.0))
    expected.append(expected[-1] - 0.5 + 0.05 * math.exp(-2.0))

    # Slew a 0.8 V step for all 440 ns, which moves it 0.44 V
    expected.append(expected[-1] + 0.44 / 0.8)
    print(f"outputs {[round(value, 9) for value in outputs]}")
    print(f"expected {[round(value, 9) for value in expected]}")
    assert outputs == pytest.approx(expected, rel=1e-9, abs=1e-12)


@pytest.mark.slow
def test_ideal_sqnr(ideal_tone_run):
    inputs, codes = ideal_tone_run
    sqnr = sndr_db(levels(codes), SAMPLE_HZ, BAND_HZ, TONE_HZ)
    sfdr = sfdr_db(levels(codes), SAMPLE_HZ, BAND_HZ, TONE_HZ)
    print(f"ideal model, -3 dBFS {TONE_HZ:.0f} Hz, DWA on: SQNR {sqnr:.2f} dB, SFDR {sfdr:.2f} dB")
    assert 88.0 < sqnr < 100.0


@pytest.mark.slow
def test_noise_sets_the_sndr(tmp_path, ideal_tone_run):
    inputs, codes = ideal_tone_run
    sqnr = sndr_db(levels(codes), SAMPLE_HZ, BAND_HZ, TONE_HZ)
    parameters = dataclasses.replace(model.ideal_parameters(), noise_uvrms=40.0)
    noisy = model.simulate(parameters, inputs, folder=tmp_path)
    sndr = sndr_db(levels(noisy), SAMPLE_HZ, BAND_HZ, TONE_HZ)

    # Add the noise's power to the quantization noise's
    signal_v = 10.0 ** (-3.0 / 20.0) * parameters.full_scale_v / math.sqrt(2.0)
    snr = 20.0 * math.log10(signal_v / 40.0e-6)
    expected = -10.0 * math.log10(10.0 ** (-snr / 10.0) + 10.0 ** (-sqnr / 10.0))
    print(f"40 uV in band: SNDR {sndr:.2f} dB, expected {expected:.2f} dB")
    # Allow 1.5 dB, since the in-band noise of one 65,536-sample record spreads by about 0.3 dB
    assert sndr == pytest.approx(expected, abs=1.5)


@pytest.mark.slow
def test_dwa_shapes_a_large_unit(tmp_path, ideal_tone_run):
    inputs, codes = ideal_tone_run
    ideal = sndr_db(levels(codes), SAMPLE_HZ, BAND_HZ, TONE_HZ)
    parameters = dataclasses.replace(model.ideal_parameters(), units_ff=(300.0,) + (150.0,) * 6)
    drops = {}
    for dwa in (True, False):
        run = model.simulate(parameters, inputs, dwa=dwa, folder=tmp_path)
        drops[dwa] = ideal - sndr_db(levels(run), SAMPLE_HZ, BAND_HZ, TONE_HZ)
        print(f"unit 0 at twice its size, DWA {'on' if dwa else 'off'}: SNDR drops {drops[dwa]:.1f} dB")
    assert drops[False] > drops[True] + 20.0
