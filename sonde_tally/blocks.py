"""Model block measurements on the transistors."""

import dataclasses
import os
import time

import numpy

from sonde_tally import deck, model, model_blocks, noise, waves

CLOCK_NS = 976.5625
CAPS_FREQ_HZ = 1e6
FULL_SCALE = 0.8

# Codes of the integrator run, one a cycle: int1 steps by -1/7, +1 and -1 of full scale, and int2
# takes y1 a cycle later (-1/7, then +6/7), so each integrator makes a small and a large step.
INTEGRATOR_CODES = [4, 0, 7]
PRESET_NS = 20

DAC_PORTS = ["stp", "stn", *(f"bp{i}" for i in range(7)), *(f"bn{i}" for i in range(7)), "fip", "fin", "fop", "fon",
             "VSSA"]
INT2_PORTS = ["stp", "stn", "bp", "bn", "fip", "fin", "fop", "fon", "VSSA"]

# Capacitor, instance, driven port and the port whose source carries its current
CAPACITORS = [
    *((f"unit_p{i}", "dac", f"bp{i}", "stp") for i in range(7)),
    *((f"unit_n{i}", "dac", f"bn{i}", "stn") for i in range(7)),
    ("ci_p", "dac", "fop", "fip"),
    ("ci_n", "dac", "fon", "fin"),
    ("cs2_p", "int2", "bp", "stp"),
    ("cs2_n", "int2", "bn", "stn"),
    ("ci2_p", "int2", "fop", "fip"),
    ("ci2_n", "int2", "fon", "fin"),
]

GAIN_DECK = """* OTA open loop with the p2 loads of int1 and int2
.include "{header}"
.include "{netlist}"

* Supplies, references, phases held in p2
Vdd VDDA 0 {{vdd}}
Vcm VCM 0 {{vcm}}
Vrp VREFP 0 {{vrefp}}
Vrn VREFN 0 {{vrefn}}
Vhi hi 0 {{vdd}}
Vlo lo 0 0
Xbias lo ib1 ib2 ref1 ref2 VDDA 0 bias

* int1: Ci to the summing node, which carries the DAC units to the references
Xota1 inp1 inn1 outp1 outn1 kg1 ib1 VDDA 0 ota
Xcmfb1 outp1 outn1 kg1 VCM ref1 lo hi hi lo lo hi VDDA 0 cmfb
Xcaps1 csp1 csn1 VREFP VREFP VREFP VREFP VREFP VREFP VREFP VREFN VREFN VREFN VREFN VREFN VREFN VREFN
+ sjp1 sjn1 outn1 outp1 0 dac_caps
Xsp1 csp1 sjp1 hi lo VDDA 0 tg
Xsn1 csn1 sjn1 hi lo VDDA 0 tg

* int2: Ci2 to the summing node, which carries Cs2 to VCM, at int2's tail current
Xota2 inp2 inn2 outp2 outn2 kg2 ib2 VDDA 0 ota
Xcmfb2 outp2 outn2 kg2 VCM ref2 lo hi hi lo lo hi VDDA 0 cmfb
Xcaps2 csp2 csn2 VCM VCM sjp2 sjn2 outn2 outp2 0 int2_caps
Xsp2 csp2 sjp2 hi lo VDDA 0 tg
Xsn2 csn2 sjn2 hi lo VDDA 0 tg

* Drive the inputs; slow servos from the outputs set the operating points
Vip1 inp1 ap1 dc 0 ac 0.5
Vin1 inn1 an1 dc 0 ac -0.5
Rfp1 ap1 outn1 1e9
Cfp1 ap1 0 1
Rfn1 an1 outp1 1e9
Cfn1 an1 0 1
Vip2 inp2 ap2 dc 0 ac 0.5
Vin2 inn2 an2 dc 0 ac -0.5
Rfp2 ap2 outn2 1e9
Cfp2 ap2 0 1
Rfn2 an2 outp2 1e9
Cfn2 an2 0 1

* Hold each summing node at the output level for the operating point only
Rsp1 sjp1 outn1 1e9
Rsn1 sjn1 outp1 1e9
Rsp2 sjp2 outn2 1e9
Rsn2 sjn2 outp2 1e9

* Stand in for the refresh capacitors' settled charge at DC
Bk1 ks1 0 V = v(ref1) + (v(outp1)+v(outn1))/2 - v(VCM)
Rk1 ks1 kg1 1e9
Bk2 ks2 0 V = v(ref2) + (v(outp2)+v(outn2))/2 - v(VCM)
Rk2 ks2 kg2 1e9

.control
set num_threads=1
op
let cm1_error = ((v(outp1) + v(outn1))/2 - v(VCM))*1e3
let cm2_error = ((v(outp2) + v(outn2))/2 - v(VCM))*1e3
echo "ota1_cm_error_mv = $&cm1_error"
echo "ota2_cm_error_mv = $&cm2_error"
ac lin 1 10 10
let gain1 = db(v(outp1,outn1)/v(inp1,inn1))
let gain2 = db(v(outp2,outn2)/v(inp2,inn2))
echo "ota1_gain_db = $&gain1"
echo "ota2_gain_db = $&gain2"
.endc
.end
"""

INTEGRATOR_DECK = """* int1 and int2 on the clock generator, as the core connects them
.include "{header}"
.include "{netlist}"
{int1}
{int2}
.param tclk={clock}n dcin=0
.include "{pins}"
Vpd pd_source 0 0

* Wake preset from the operating point until the first p1, as the logic holds it
Vpreset preset 0 pwl(0 {{vdd}} {release}n {{vdd}} {release_end}n 0)
Vpresetn presetn 0 pwl(0 0 {release}n 0 {release_end}n {{vdd}})

* Element selects, changed in the middle of each p1 with the edge of an hd buffer
{selects}

Xclk CLK PD p1 p1b p1d p1db p2 p2b p2d p2db lat VDDA 0 clkgen
Xbias PD ib1 ib2 cmref1 cmref2 VDDA 0 bias
Xint1 INP INN y1p y1n VREFP VREFN VCM cmref1 ib1 sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ p1 p1b p1d p1db p2 p2b p2d p2db preset presetn VDDA 0 int1
Xint2 y1p y1n y2p y2n VCM cmref2 ib2 p1 p1b p1d p1db p2 p2b p2d p2db preset presetn VDDA 0 int2

* Next stage of both integrators
Xsum INP INN y1p y1n y2p y2n sump sumn VCM p1d p1db p2d p2db VDDA 0 ffsum

* Take 5 ns as the longest step, so that each time constant of the settling holds several points
.option klu method=gear
.tran 1n {stop}n 0 5n
.save v(y1p) v(y1n) v(y2p) v(y2n) v(p2) v(p2d)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata integrators.dat v(y1p) v(y1n) v(y2p) v(y2n) v(p2) v(p2d)
quit
.endc
.end
"""


@dataclasses.dataclass
class Blocks:
    gain: dict
    capacitors: dict
    a1: float
    a2: float
    units: numpy.ndarray
    settle: dict


def timed(label, action, times, tag):
    """Run an action and keep the processor time of the simulators it started."""
    started = time.monotonic()
    before = os.times()
    result = action()
    after = os.times()
    times[label] = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    print(f"{tag}: {label} took {times[label]:.1f} s of processor time, {time.monotonic() - started:.1f} s of wall time",
          flush=True)
    return result


def write_gain_deck(setting, folder):
    path = folder / "model_gain.sp"
    path.write_text(GAIN_DECK.format(header=setting["header"], netlist=setting["netlist"]))
    return path


def write_caps_deck(setting, folder):
    """One DAC array and one int2 array, each port on a source, one AC run a driven port.

    Every capacitor of a side comes from the same instance, so that with mismatch the units and
    Ci of a sample are one array's draw.
    """
    lines = ["* DAC units, Ci, Cs2 and Ci2 at the corner, one instance of each array",
             f'.include "{setting["header"]}"', f'.include "{setting["netlist"]}"', ""]

    # Put every port but the substrate on a source of its own
    for instance, cell, ports in (("dac", "dac_caps", DAC_PORTS), ("int2", "int2_caps", INT2_PORTS)):
        nets = ["0" if port == "VSSA" else f"{instance}_{port}" for port in ports]
        lines.append(f"X{instance} {' '.join(nets)} {cell}")
        lines += [f"V{instance}_{port} {instance}_{port} 0 dc 0 ac 0" for port in ports if port != "VSSA"]
        lines.append("")

    # Drive one port at a time and read the current into the other plate's source
    lines += [".control", "set num_threads=1"]
    for name, instance, drive, hold in CAPACITORS:
        lines += [f"alter @v{instance}_{drive}[acmag] = 1", f"ac lin 1 {CAPS_FREQ_HZ:g} {CAPS_FREQ_HZ:g}",
                  f"let current_{name} = imag(i(v{instance}_{hold}))", f'echo "current {name} $&current_{name}"',
                  f"alter @v{instance}_{drive}[acmag] = 0"]
    lines += [".endc", ".end", ""]
    path = folder / "model_caps.sp"
    path.write_text("\n".join(lines))
    return path, [name for name, _, _, _ in CAPACITORS]


def write_integrator_deck(setting, folder):
    release = CLOCK_NS / 4 + PRESET_NS
    selects = []
    for i in range(model_blocks.ELEMENTS):
        levels = [int(code > i) for code in INTEGRATOR_CODES]
        points = [(0, levels[0])]
        for n in range(1, len(INTEGRATOR_CODES)):
            edge = CLOCK_NS / 4 + n * CLOCK_NS + CLOCK_NS / 8
            points += [(edge, levels[n - 1]), (edge + 0.2, levels[n])]
        text = " ".join(f"{t:.4f}n {{vdd*{v}}}" for t, v in points)
        selects.append(f"Vsel{i} sel{i} 0 pwl({text})")
    stop = CLOCK_NS / 4 + len(INTEGRATOR_CODES) * CLOCK_NS + 5
    text = INTEGRATOR_DECK.format(header=setting["header"], netlist=setting["netlist"],
                                  int1=deck.inline(deck.ROOT / "netlists/int1.spice"),
                                  int2=deck.inline(deck.ROOT / "netlists/int2.spice"), clock=CLOCK_NS,
                                  pins=deck.ROOT / "benches/pins.inc", release=f"{release:.1f}",
                                  release_end=f"{release + 1:.1f}", selects="\n".join(selects), stop=f"{stop:.0f}")
    path = folder / "model_integrators.sp"
    path.write_text(text)
    return path


def read_integrators(path, vdd):
    """Time constant, slew rate and window of int1 and int2, in seconds and volts a second."""
    wave = waves.read_wrdata(path, ["y1p", "y1n", "y2p", "y2n", "p2", "p2d"])
    clock = wave["time"]
    windows = model_blocks.phase_windows(clock, wave["p2d"], wave["p2"], vdd)
    if len(windows) != len(INTEGRATOR_CODES):
        raise ValueError(f"{path.name}: {len(windows)} integration windows, {len(INTEGRATOR_CODES)} expected")

    # Take each step from the level at the rise of p2d
    def step(name, cycle, large):
        value = wave[f"{name}p"] - wave[f"{name}n"]
        start, end = windows[cycle]
        before = float(numpy.interp(start, clock, value))
        if large:
            return model_blocks.slew_rate(clock, value, start, end, before)
        return model_blocks.settling_tau(clock, value, start, end, before)

    # int1: small step in cycle 0, large in 1 and 2; int2: small in 1, large in 2
    result = {
        "int1_tau": step("y1", 0, False),
        "int1_slew": model_blocks.slowest([step("y1", 1, True), step("y1", 2, True)]),
        "int2_tau": step("y2", 1, False),
        "int2_slew": step("y2", 2, True),
        "time": float((windows[:, 1] - windows[:, 0]).min()),
    }
    y1 = wave["y1p"] - wave["y1n"]
    result["y1_peak_fs"] = float(numpy.abs(y1).max()) / FULL_SCALE
    return result


def measure(setting, folder, times, tag):
    """OTA gains, capacitors and settling at the corner and sample of the setting.

    Runs three short decks in folder, keeps their processor times in times, and prints its
    progress under tag.
    """
    vdd = float(setting["vdd"])

    # OTA gain with the p2 loads
    print(f"{tag}: OTA open loop with int1's and int2's p2 loads", flush=True)
    path = write_gain_deck(setting, folder)
    log = timed("gain", lambda: deck.run(path, folder / "model_gain.log"), times, tag)
    gain = deck.measures(log, ["ota1_gain_db", "ota2_gain_db", "ota1_cm_error_mv", "ota2_cm_error_mv"])

    # Capacitors of int1 and int2
    print(f"{tag}: AC runs of every DAC unit, Ci, Cs2 and Ci2 on one instance of each array", flush=True)
    path, names = write_caps_deck(setting, folder)
    log = timed("capacitors", lambda: deck.run(path, folder / "model_caps.log"), times, tag)
    caps = {name: float(model_blocks.capacitance(value, CAPS_FREQ_HZ, 1.0))
            for name, value in noise.read_currents(log, names).items()}
    a1, a2, units = model_blocks.loop_gains([caps[f"unit_p{i}"] for i in range(7)],
                                            [caps[f"unit_n{i}"] for i in range(7)], caps["ci_p"], caps["ci_n"],
                                            [caps["cs2_p"], caps["cs2_n"]], [caps["ci2_p"], caps["ci2_n"]])

    # Settling in p2 on the clock generator
    print(f"{tag}: int1 and int2 on the clock generator, codes {INTEGRATOR_CODES} at zero input", flush=True)
    path = write_integrator_deck(setting, folder)
    timed("integrators", lambda: deck.run(path, folder / "model_integrators.log"), times, tag)
    settle = read_integrators(folder / "integrators.dat", vdd)
    return Blocks(gain=gain, capacitors=caps, a1=a1, a2=a2, units=units, settle=settle)


def parameters(blocks, thresholds_fs, full_scale_v, noise_uvrms, seed):
    """Model parameters from the measured blocks, thresholds, full scale and noise."""
    settle = blocks.settle
    return model.Parameters(
        full_scale_v=full_scale_v, a1=blocks.a1, a2=blocks.a2, ota1_gain_db=blocks.gain["ota1_gain_db"],
        ota2_gain_db=blocks.gain["ota2_gain_db"], int1_tau_ns=settle["int1_tau"] * 1e9,
        int1_slew_v_per_us=settle["int1_slew"] * 1e-6, int1_time_ns=settle["time"] * 1e9,
        int2_tau_ns=settle["int2_tau"] * 1e9, int2_slew_v_per_us=settle["int2_slew"] * 1e-6,
        int2_time_ns=settle["time"] * 1e9, thresholds_fs=tuple(float(value) for value in thresholds_fs),
        units_ff=tuple(float(unit) * 1e15 for unit in blocks.units), noise_uvrms=noise_uvrms, seed=seed)
