"""Real-number model of the modulator."""

import dataclasses
import math
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "dwa.sv"] + [ROOT / "model" / f"{name}.sv" for name in
                                       ("noise", "integrator", "quantizer", "dac", "modulator", "model_tb")]
ELEMENTS = 7
LEVELS = ELEMENTS + 1
SEED_LIMIT = 2 ** 31


class ModelError(RuntimeError):
    """A model run or parameter file that cannot be used."""


@dataclasses.dataclass
class Parameters:
    full_scale_v: float
    a1: float
    a2: float
    ota1_gain_db: float
    ota2_gain_db: float
    int1_tau_ns: float
    int1_slew_v_per_us: float
    int1_time_ns: float
    int2_tau_ns: float
    int2_slew_v_per_us: float
    int2_time_ns: float
    thresholds_fs: tuple
    units_ff: tuple
    noise_uvrms: float
    seed: int


NAMES = [field.name for field in dataclasses.fields(Parameters)]
LISTS = {"thresholds_fs", "units_ff"}
UNITS = {
    "full_scale_v": "VREFP - VREFN at the pins",
    "a1": "sum of DAC units / sum of Ci units",
    "a2": "Cs2 / Ci2",
    "ota1_gain_db": "DC gain of int1's OTA with its p2 load",
    "ota2_gain_db": "DC gain of int2's OTA with its p2 load",
    "int1_tau_ns": "settling time constant in p2",
    "int1_slew_v_per_us": "slew rate of the differential output in p2",
    "int1_time_ns": "time p2 gives the integrator to settle",
    "int2_tau_ns": "settling time constant in p2",
    "int2_slew_v_per_us": "slew rate of the differential output in p2",
    "int2_time_ns": "time p2 gives the integrator to settle",
    "thresholds_fs": "at the sum w, units of full scale",
    "units_ff": "each DAC element, mean of its two sides",
    "noise_uvrms": "input-referred, 10 Hz to 8 kHz",
    "seed": "noise sequence",
}


def _number(name, text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: {name} value {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {name} value {text!r} is not a finite number")
    return value


def check_parameters(parameters):
    """Raise unless every field holds a usable number."""
    if not isinstance(parameters, Parameters):
        raise ModelError(f"expected Parameters, got {type(parameters).__name__}")
    for name in NAMES:
        value = getattr(parameters, name)
        values = value if name in LISTS else [value]
        if name in LISTS and len(values) != ELEMENTS:
            raise ModelError(f"{name} takes {ELEMENTS} values, got {len(values)}")
        for item in values:
            if isinstance(item, bool) or not isinstance(item, (int, float, numpy.integer, numpy.floating)):
                raise ModelError(f"{name} value {item!r} is not a number")
            if not math.isfinite(item):
                raise ModelError(f"{name} value {item!r} is not a finite number")

    # Check the values that the model divides by or takes a root of
    positive = ["full_scale_v", "a1", "a2", "int1_slew_v_per_us", "int2_slew_v_per_us", "int1_time_ns",
                "int2_time_ns"]
    for name in positive:
        if getattr(parameters, name) <= 0:
            raise ModelError(f"{name} must be positive, got {getattr(parameters, name)!r}")
    for name in ("int1_tau_ns", "int2_tau_ns", "noise_uvrms"):
        if getattr(parameters, name) < 0:
            raise ModelError(f"{name} must not be negative, got {getattr(parameters, name)!r}")
    if any(unit <= 0 for unit in parameters.units_ff):
        raise ModelError(f"every unit in units_ff must be positive, got {parameters.units_ff!r}")
    seed = parameters.seed
    if seed != int(seed) or not 0 <= seed < SEED_LIMIT:
        raise ModelError(f"seed must be an integer from 0 to 2^31 - 1, got {seed!r}")


def read_parameters(path):
    """Read a parameter file of 'name = value' lines, lists space-separated, '#' comments."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"parameter file {path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        where = f"{path} line {number}"
        name, equals, rest = text.partition("=")
        name = name.strip()
        if not equals or not re.fullmatch(r"\w+", name):
            raise ModelError(f"{where} is not 'name = value': {line!r}")
        if name not in NAMES:
            raise ModelError(f"{where}: unknown name {name}")
        if name in found:
            raise ModelError(f"{where}: {name} is given twice")
        tokens = rest.split()
        expected = ELEMENTS if name in LISTS else 1
        if len(tokens) != expected:
            raise ModelError(f"{where}: {name} takes {expected} values, got {len(tokens)}")
        values = [_number(name, token, where) for token in tokens]
        if name == "seed":
            if values[0] != int(values[0]):
                raise ModelError(f"{where}: seed {tokens[0]!r} is not an integer")
            found[name] = int(values[0])
        else:
            found[name] = tuple(values) if name in LISTS else values[0]

    # Check that every name came
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ModelError(f"{path} misses {', '.join(missing)}")
    parameters = Parameters(**found)
    check_parameters(parameters)
    return parameters


def write_parameters(parameters, path):
    """Write a parameter file that read_parameters and the model read back exactly."""
    check_parameters(parameters)
    lines = ["# sonde-tally model parameters"]
    for name in NAMES:
        value = getattr(parameters, name)
        if name in LISTS:
            text = " ".join(repr(float(item)) for item in value)
        elif name == "seed":
            text = str(int(value))
        else:
            text = repr(float(value))
        lines.append(f"{name:<20}= {text:<24} # {UNITS[name]}")
    Path(path).write_text("\n".join(lines) + "\n")


def ideal_parameters():
    """Parameters with every non-ideality off.

    A gain of 400 dB makes the leakage 1e-20, which is lost against 1 in double precision, and
    tau = 0 with a slew rate of 1e9 V/us settles any step completely.
    """
    return Parameters(
        full_scale_v=0.8,
        a1=1.0,
        a2=1.0,
        ota1_gain_db=400.0,
        ota2_gain_db=400.0,
        int1_tau_ns=0.0,
        int1_slew_v_per_us=1.0e9,
        int1_time_ns=440.0,
        int2_tau_ns=0.0,
        int2_slew_v_per_us=1.0e9,
        int2_time_ns=440.0,
        thresholds_fs=tuple((2.0 * j - 6.0) / 7.0 for j in range(ELEMENTS)),
        units_ff=(150.0,) * ELEMENTS,
        noise_uvrms=0.0,
        seed=1,
    )


def _check_inputs(inputs):
    if isinstance(inputs, (str, bytes)):
        raise ModelError("inputs are text, not numbers")
    try:
        array = numpy.asarray(inputs, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError("inputs hold a value that is not a number") from error
    if array.ndim != 1 or array.size == 0:
        raise ModelError(f"inputs must be a non-empty sequence, got shape {array.shape}")
    bad = numpy.flatnonzero(~numpy.isfinite(array))
    if bad.size:
        raise ModelError(f"inputs hold {bad.size} values that are not finite, first at {bad[0]}")
    return array


def _run(command, what):
    try:
        run = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"{what} could not start: {error}") from error
    if run.returncode != 0 or "error" in (run.stdout + run.stderr).lower():
        raise ModelError(f"{what} failed with exit code {run.returncode}:\n{run.stdout}{run.stderr}")
    return run


def compile_model(folder):
    """Compile the model with Icarus into folder and return the vvp file."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} not found on PATH, Icarus Verilog is needed for the model")
    binary = Path(folder) / "model.vvp"
    _run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], "iverilog")
    if not binary.is_file():
        raise ModelError(f"iverilog wrote no {binary}")
    return binary


def read_codes(path, samples):
    """Read the model's code file and check it holds one code 0 to 7 for every sample."""
    lines = Path(path).read_text().split()
    if len(lines) != samples:
        raise ModelError(f"model wrote {len(lines)} codes for {samples} inputs")
    try:
        codes = numpy.array([int(line) for line in lines])
    except ValueError as error:
        raise ModelError(f"model wrote a code that is not an integer: {error}") from error
    bad = numpy.flatnonzero((codes < 0) | (codes >= LEVELS))
    if bad.size:
        raise ModelError(f"model wrote code {codes[bad[0]]} at {bad[0]}, outside 0 to {LEVELS - 1}")
    return codes


def simulate(parameters, inputs, dwa=True, folder=None):
    """Run the model on inputs (units of full scale, one a cycle from PD release) and return the codes."""
    check_parameters(parameters)
    array = _check_inputs(inputs)
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="sonde_tally_model_") as scratch:
            return simulate(parameters, array, dwa, scratch)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Write the files and run
    binary = compile_model(folder)
    parameter_path = folder / "parameters.txt"
    input_path = folder / "inputs.txt"
    code_path = folder / "codes.txt"
    code_path.unlink(missing_ok=True)
    write_parameters(parameters, parameter_path)
    input_path.write_text("".join(f"{value!r}\n" for value in array.tolist()))
    run = _run(["vvp", "-n", str(binary), f"+parameters={parameter_path}", f"+inputs={input_path}",
                f"+codes={code_path}", f"+dwa={1 if dwa else 0}"], "vvp")
    (folder / "model.log").write_text(run.stdout + run.stderr)

    # Check what came back
    reported = re.search(r"^model_tb samples = (\d+)$", run.stdout, re.M)
    if not reported or int(reported[1]) != array.size:
        raise ModelError(f"model reported no run of {array.size} samples:\n{run.stdout}")
    if not code_path.is_file():
        raise ModelError(f"model wrote no {code_path}")
    return read_codes(code_path, array.size)


def tone(samples, amplitude_dbfs, frequency_hz, sample_hz):
    """Sine of whole cycles in the record, the nearest to frequency_hz, amplitude in dBFS of the peak."""
    if isinstance(samples, bool) or not isinstance(samples, (int, numpy.integer)) or samples < 8:
        raise ModelError(f"samples must be an integer of at least 8, got {samples!r}")
    for name, value in (("amplitude_dbfs", amplitude_dbfs), ("frequency_hz", frequency_hz),
                        ("sample_hz", sample_hz)):
        if isinstance(value, bool) or not isinstance(value, (int, float, numpy.integer, numpy.floating)) \
                or not math.isfinite(value):
            raise ModelError(f"{name} must be a finite number, got {value!r}")
    if sample_hz <= 0 or frequency_hz <= 0:
        raise ModelError("frequency_hz and sample_hz must be positive")
    cycles = round(frequency_hz * samples / sample_hz)
    if not 1 <= cycles < samples / 2:
        raise ModelError(f"{frequency_hz} Hz gives {cycles} cycles in {samples} samples, "
                         f"not between 1 and half the record")
    amplitude = 10.0 ** (amplitude_dbfs / 20.0)
    return amplitude * numpy.sin(2.0 * numpy.pi * cycles * numpy.arange(samples) / samples)
