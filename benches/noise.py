"""Input-referred noise of the first integrator, estimate from .noise and kT/C."""

import math
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sonde_tally import deck, noise  # noqa: E402

SAMPLE_HZ = 1.024e6
BAND_LOW_HZ = 10.0
BAND_HZ = 8e3
SWEEP_HZ = (1.0, 1e10)

# The switches' own noise is the sampled kT/C, which is added from Cs instead
AMPLIFIER = ("xota", "xcmfb", "xbias")

DECK = """* First integrator in its integration phase, noise at the summing node
.include {header}
.include {netlist}

Vdd VDDA 0 {vdd}
Vcm VCM 0 {vcm}
Vrp VREFP 0 dc {vrefp} ac 1
Vrn VREFN 0 {vrefn}
Vhi hi 0 {vdd}
Vlo lo 0 0
Xbias lo ib1 ib2 ref1 ref2 VDDA 0 bias

* Cs units on the summing node through their top-plate switches, bottoms at the references
Xcaps cp cn VREFP VREFP VREFP VREFP VREFP VREFP VREFP VREFN VREFN VREFN VREFN VREFN VREFN VREFN
+ sp sn y1p y1n 0 dac_caps
Xtp cp sp hi lo VDDA 0 tg
Xtn cn sn hi lo VDDA 0 tg
Xota sp sn y1n y1p cmfb ib1 VDDA 0 ota
Xcmfb y1n y1p cmfb VCM ref1 lo hi hi lo lo hi VDDA 0 cmfb

* Operating point only: the charge on Ci and on the refresh capacitors, noiseless
Rdp sp y1p 1e9 noisy=0
Rdn sn y1n 1e9 noisy=0
Bk ks 0 V = v(ref1) + (v(y1p)+v(y1n))/2 - v(VCM)
Rk ks cmfb 1e9 noisy=0

.control
option sparse
op
echo "operating point: y1 $&v(y1p) $&v(y1n), summing node $&v(sp), cmfb $&v(cmfb)"
noise v(cp,cn) Vrp dec 20 {low} {high} 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
"""

# Drive the bottom plates in one copy and the top plates in the other; every other node is held
CAPS_DECK = """* First integrator sampling network, capacitances at the corner
.include {header}
.include {netlist}

Vdd VDDA 0 {vdd}
Vcm VCM 0 {vcm}
Vhi hi 0 {vdd}
Vlo lo 0 0

* Cs with its top-plate switches open, as p1 ends
Xbottom tbp tbn bbp bbp bbp bbp bbp bbp bbp bbn bbn bbn bbn bbn bbn bbn bsp bsn byp byn 0 dac_caps
Xb1p tbp VCM lo hi VDDA 0 tg
Xb1n tbn VCM lo hi VDDA 0 tg
Xb2p tbp bsp lo hi VDDA 0 tg
Xb2n tbn bsn lo hi VDDA 0 tg
Vbbp bbp 0 dc {vcm} ac {drive}
Vbbn bbn 0 dc {vcm} ac {drive} 180
Vbtp tbp 0 dc {vcm}
Vbtn tbn 0 dc {vcm}
Vbsp bsp 0 dc {vcm}
Vbsn bsn 0 dc {vcm}
Vbyp byp 0 dc {vcm}
Vbyn byn 0 dc {vcm}

Xtop ttp ttn tbp_hold tbp_hold tbp_hold tbp_hold tbp_hold tbp_hold tbp_hold
+ tbn_hold tbn_hold tbn_hold tbn_hold tbn_hold tbn_hold tbn_hold tsp tsn typ tyn 0 dac_caps
Xt1p ttp VCM lo hi VDDA 0 tg
Xt1n ttn VCM lo hi VDDA 0 tg
Xt2p ttp tsp lo hi VDDA 0 tg
Xt2n ttn tsn lo hi VDDA 0 tg
Vtbp tbp_hold 0 dc {vcm}
Vtbn tbn_hold 0 dc {vcm}
Vttp ttp 0 dc {vcm} ac {drive}
Vttn ttn 0 dc {vcm} ac {drive} 180
Vtsp tsp 0 dc {vcm}
Vtsn tsn 0 dc {vcm}
Vtyp typ 0 dc {vcm}
Vtyn tyn 0 dc {vcm}

.control
op
ac lin 1 {freq} {freq}
let sampling = imag(i(vbtp))
let top_plate = imag(i(vttp))
echo "current sampling $&sampling"
echo "current top_plate $&top_plate"
.endc
.end
"""
CAPS_FREQ_HZ = 1e6
CAPS_DRIVE = 0.5


def read_raw(path):
    """Read an ngspice ASCII raw file of one real plot into named columns."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split()[1] for i in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise ValueError(f"{path}: unreadable raw header ({error})") from None
    if len(values) != points * (count + 1):
        raise ValueError(f"{path}: {len(values)} values for {points} points of {count} vectors")
    table = numpy.array(values, dtype=float).reshape(points, count + 1)[:, 1:]
    return {name: table[:, i] for i, name in enumerate(names)}


def main():
    env = deck.environment()
    run_dir = Path(env["dir"])
    params = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("vcm", "vrefp", "vrefn")}
    missing = [name for name, value in params.items() if value is None]
    if missing:
        raise SystemExit(f"error: no SIGNOFF_ value for {', '.join(missing)}")

    # Write and run the noise deck
    print("noise: .noise of the first integrator, integration phase")
    text = DECK.format(header=env["header"], netlist=env["netlist"], vdd=env["vdd"], low=SWEEP_HZ[0],
                       high=SWEEP_HZ[1], **params)
    deck_path = run_dir / "noise_int1.sp"
    deck_path.write_text(text)
    log = deck.run(deck_path, run_dir / "noise_int1.log")
    for line in log.splitlines():
        if line.startswith("operating point"):
            print(line)

    # Split the amplifier's density into flicker and white parts
    columns = read_raw(run_dir / "noise.raw")
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise ValueError("noise.raw lacks the frequency or the output spectrum")
    freq = columns["frequency"]
    total = columns["onoise_spectrum"] ** 2
    devices = [name for name in columns if name.startswith("onoise")
               and any(other.startswith(name + ".") or other.startswith(name + "_") for other in columns)]
    if numpy.max(abs(sum(columns[name] ** 2 for name in devices) - total) / total) > 0.01:
        raise ValueError("the device contributions do not add up to the total density")
    amplifier = [name for name in devices if name.split(".")[2 if name.startswith("onoise.m.") else 1] in AMPLIFIER]
    flicker_names = [name for name in columns if name.endswith("1overf") and any(name.startswith(d) for d in amplifier)]
    if not amplifier or not flicker_names:
        raise ValueError("noise.raw has no amplifier or flicker generators")
    flicker = sum(columns[name] ** 2 for name in flicker_names)
    white = sum(columns[name] ** 2 for name in amplifier) - flicker
    if numpy.any(white < -1e-9 * total):
        raise ValueError("flicker parts exceed the amplifier density")
    white = numpy.clip(white, 0, None)

    # Fold the white part, keep the in-band flicker
    fold = noise.folding_factor(BAND_HZ, SAMPLE_HZ)
    white_power = noise.integrate_psd(freq, white, freq[0], freq[-1]) * fold
    flicker_power = noise.integrate_psd(freq, flicker, BAND_LOW_HZ, BAND_HZ)
    top_decade = noise.integrate_psd(freq, white, freq[-1] / 10, freq[-1]) * fold
    if top_decade > 0.02 * white_power:
        raise ValueError("white density has not rolled off by the end of the sweep")

    # Measure Cs and its top-plate parasitic on the netlist of the corner
    print("noise: AC run of the sampling network for Cs and its top-plate parasitic")
    text = CAPS_DECK.format(header=env["header"], netlist=env["netlist"], vdd=env["vdd"], vcm=params["vcm"],
                            freq=CAPS_FREQ_HZ, drive=CAPS_DRIVE)
    caps_path = run_dir / "noise_caps.sp"
    caps_path.write_text(text)
    currents = noise.read_currents(deck.run(caps_path, run_dir / "noise_caps.log"), ["sampling", "top_plate"])
    cs = noise.capacitance_from_current(currents["sampling"], CAPS_FREQ_HZ, CAPS_DRIVE)
    top = noise.capacitance_from_current(currents["top_plate"], CAPS_FREQ_HZ, CAPS_DRIVE)
    cp = top - cs

    # Check the measured Cs against the units drawn, at nominal density
    netlist = Path(env["netlist"]).read_text()
    nominal, units = noise.sampling_capacitance(netlist, "dac_caps")
    if not 0.8 < cs / nominal < 1.25:
        raise ValueError(f"measured Cs {cs * 1e15:.1f} fF is far from the {units} units drawn ({nominal * 1e15:.1f} fF)")

    # Add kT/C with the parasitic factor
    osr = SAMPLE_HZ / (2 * BAND_HZ)
    ktc = noise.ktc_power(cs, float(env["temp"]), osr, cp)
    total_uv = math.sqrt(white_power + flicker_power + ktc) * 1e6

    print(f"noise: Cs {cs * 1e15:.1f} fF a side ({units} units, {nominal * 1e15:.1f} fF nominal), "
          f"top-plate parasitic {cp * 1e15:.1f} fF, OSR {osr:g}, {env['temp']} C")
    print(f"sampling_cs_ff = {cs * 1e15:.2f}")
    print(f"sampling_cp_ff = {cp * 1e15:.2f}")
    print(f"parasitic_factor = {noise.parasitic_factor(cs, cp):.4f}")
    print("noise: estimate from .noise on the Cs top plates and kT/C, not a transient measurement")
    print(f"ota_white_folded_uvrms = {math.sqrt(white_power) * 1e6:.3f}")
    print(f"ota_flicker_uvrms = {math.sqrt(flicker_power) * 1e6:.3f}")
    print(f"ktc_uvrms = {math.sqrt(ktc) * 1e6:.3f}")
    print(f"input_noise_uvrms = {total_uv:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        print(f"error: {error}")
        sys.exit(1)
