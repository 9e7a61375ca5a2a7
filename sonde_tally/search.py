"""Threshold search on the real clock generator."""

import os

import numpy

from sonde_tally import blocks, deck, model_blocks, quantizer, waves

# Clock as the quantizer bench drives it, released from power-down in the second cycle
PERIOD_NS = 976.6
CLOCK_START_NS = 100.0
RELEASE_PERIODS = 1.6

# Search of one threshold: 8 decisions from a first step of 2 quantizer steps, so that the levels
# span +-3.97 steps about the ideal threshold and the last bracket is 1/32 step wide, which puts
# the threshold within 1/64 step
DECISIONS = 8
FIRST_STEP_STEPS = 2.0
RESOLUTION_STEPS = FIRST_STEP_STEPS / 2 ** (DECISIONS - 1)

# Cycle of the first decision that counts, after the ladder and the clock generator have settled
FIRST_CYCLE = 3

# Instants of each cycle in ns after the clock's rise
# p2d holds the sum in reset from about 525 ns (535 at slow) to 6 ns after the next rise, so the
# pump moves w and the step, centre and block change well inside it at every corner.
PUMP_START, PUMP_END = 700.0, 705.0
CHANGE = 800.0
STOP_AFTER = 600.0
SAMPLE_LEAD_NS = 1.0

DECK = """* Threshold search on the clock generator, ffsum and the quantizer as the core connects them
.include "{header}"
.include "{netlist}"
{quantizer}
{loads}

Vdd vdda 0 {{vdd}}

* References and common mode through 100 Ohm with 1 nF at the pin
Vrefp refp_src 0 {{vrefp}}
Rrefp refp_src vrefp 100
Crefp vrefp 0 1n
Vrefn refn_src 0 {{vrefn}}
Rrefn refn_src vrefn 100
Crefn vrefn 0 1n
Vvcm vcm_src 0 {{vcm}}
Rvcm vcm_src vcm 100
Cvcm vcm 0 1n

* Clock through 50 Ohm with 2 ns edges, power-down for the first cycle and a half
Vclk clk_src 0 pulse(0 {{vdd}} {clock_start}n 2n 2n 486.3n {period}n)
Rclk clk_src clk 50
Vpd pd_src 0 pwl(0 {{vdd}} {release}n {{vdd}} {release_end}n 0)
Rpd pd_src pd 50

* Clock generator with the loads of int1 and int2
Xclk clk pd p1 p1b p1d p1db p2 p2b p2d p2db lat vdda 0 clkgen
Xcore p1 p1b p1d p1db p2 p2b p2d p2db vcm vdda 0 core_phase_loads

* Search controls
Vpump pump 0 {pump}
Vstep step_size 0 {step}
Vcenter center 0 {center}
{blocks}

* Input u, which carries the search level of w, through 1 kOhm and 10 pF a side as the quantizer
* bench drives it. y1 and y2 rest at VCM, so w = u.
Bup up_src 0 v = {{vcm}} + (v(center) + {level})/2
Bun un_src 0 v = {{vcm}} - (v(center) + {level})/2
Rup up_src up 1k
Cup up 0 10p
Run un_src un 1k
Cun un 0 10p
Vy1p y1p_src 0 {{vcm}}
Ry1p y1p_src y1p 1k
Cy1p y1p 0 0.5p
Vy1n y1n_src 0 {{vcm}}
Ry1n y1n_src y1n 1k
Cy1n y1n 0 0.5p
Vy2p y2p_src 0 {{vcm}}
Ry2p y2p_src y2p 1k
Cy2p y2p 0 0.5p
Vy2n y2n_src 0 {{vcm}}
Ry2n y2n_src y2n 1k
Cy2n y2n 0 0.5p

* Feed-forward sum and quantizer, connected as in the core
Xsum up un y1p y1n y2p y2n sump sumn vcm p1d p1db p2d p2db vdda 0 ffsum
Xquant sump sumn vrefp vrefn lat pd th0 th1 th2 th3 th4 th5 th6 vdda 0 quantizer

* Next stage, the logic inputs
Cth0 th0 0 5f
Cth1 th1 0 5f
Cth2 th2 0 5f
Cth3 th3 0 5f
Cth4 th4 0 5f
Cth5 th5 0 5f
Cth6 th6 0 5f

* Step control while the comparators decide
* Hold the time step short from the rise of lat until every StrongARM has regenerated to within
* 20% of the rails, and no longer than the fall of p1d, as the quantizer bench does. At longer
* steps gear damps the latch's regeneration, whose time constant is about 50 ps, and a comparator
* near its threshold hangs at mid-rail. The sine on 1 pF sets the step through the truncation
* error and loads no node of the circuit.
Bstep step 0 v = 'sin(6.2832/{hold_period}*time) * u(v(lat) - {half_vdd}) * u(v(p1d) - {half_vdd}) * (1 - {resolved})'
Cstep step 0 1p

* Let the step grow to 20 ns between the clock's edges, as the quantizer bench does
* Leave KLU off. With u read from the pump's node, KLU took 18 to 28 Newton iterations a time
* point against 5, and the default solver ran the first 2.3 us in 4.3 s against 68 s.
* Skip the evaluation of a device that has not moved (bypass), as the conversion bench does.
.option method=gear bypass=1
.tran 0.1n {stop}n 0 20n
.save {probes}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {name}.dat {probes}
{reference}
quit
.endc
.end
"""

# Rerun without mismatch in the same session, for each threshold's mismatch offset
REFERENCE = """alterparam MC_MM_SWITCH=0
reset
run
wrdata {name}_nominal.dat {probes}"""

# One threshold's search
# The level of w moves by one step after each decision of comparator k, the step halving each
# cycle, through a charge pump on est that runs only in that comparator's block of cycles, while
# the sum is in reset.
BLOCK = """Vblock{k} block{k} 0 {block}
Cest{k} est{k} 0 1p
Rest{k} est{k} 0 1e12
Bpump{k} 0 est{k} i = 1p*v(step_size)/{pump_ns}n*(1 - 2*u(v(th{k}) - {half_vdd}))*v(pump)*v(block{k})"""

# Period of the step-control sine, which holds the step near a twelfth of it
# The quantizer bench's 80 ps gave the same threshold of comparator 6 at tt in 1.9 times the time.
HOLD_PERIOD_S = 300e-12


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v:.6g}" for t, v in points) + ")"


def cycle_start(n):
    """Rise of the clock source in cycle n, in ns."""
    return CLOCK_START_NS + n * PERIOD_NS


def steps(full_scale):
    """Step of each decision of one search, in volts at w."""
    return model_blocks.search_steps(DECISIONS, FIRST_STEP_STEPS * model_blocks.STEP_FS * full_scale)


def probes(comparators):
    names = ["lat", "p1d", "up", "un", "vrefp", "vrefn"]
    for k in comparators:
        names += [f"th{k}", f"xquant.xc{k}.outl", f"xquant.xc{k}.outr"]
    return names


def write_deck(setting, folder, comparators, full_scale, nominal, name="search"):
    """Deck that searches the thresholds of the given comparators one after the other.

    full_scale is VREFP - VREFN at the sources, which sets the ideal thresholds and the steps. With
    nominal, the same search runs again without mismatch in the same session.
    """
    comparators = list(comparators)
    if not comparators or any(k not in range(model_blocks.ELEMENTS) for k in comparators):
        raise ValueError(f"comparators must lie from 0 to {model_blocks.ELEMENTS - 1}")
    vdd = float(setting["vdd"])
    cycles = len(comparators) * DECISIONS
    first = cycle_start(FIRST_CYCLE)
    ideal = model_blocks.ideal_thresholds() * full_scale
    size = steps(full_scale)

    # Pump once after each decision
    pump = [(0, 0)]
    for n in range(cycles):
        base = first + n * PERIOD_NS
        pump += [(base + PUMP_START, 0), (base + PUMP_START + 0.1, 1), (base + PUMP_END - 0.1, 1),
                 (base + PUMP_END, 0)]

    # Step of each decision and centre of each block, changed while the sum is reset
    step, center = [(0, size[0])], [(0, ideal[comparators[0]])]
    for n in range(1, cycles):
        edge = first + (n - 1) * PERIOD_NS + CHANGE
        step += [(edge, size[(n - 1) % DECISIONS]), (edge + 0.1, size[n % DECISIONS])]
        if n % DECISIONS == 0:
            block = n // DECISIONS
            center += [(edge, ideal[comparators[block - 1]]), (edge + 0.1, ideal[comparators[block]])]

    # One block of cycles a threshold
    blocks = []
    for index, k in enumerate(comparators):
        start = first + (index * DECISIONS - 1) * PERIOD_NS + CHANGE
        end = start + DECISIONS * PERIOD_NS
        points = [(0, 0), (start, 0), (start + 0.1, 1)] if index else [(0, 1)]
        points += [(end, 1), (end + 0.1, 0)]
        blocks.append(BLOCK.format(k=k, block=pwl(points), pump_ns=PUMP_END - PUMP_START - 0.1, half_vdd=vdd / 2))
    level = " + ".join(f"v(est{k})*v(block{k})" for k in comparators)

    # Hold short steps until all seven StrongARMs have regenerated
    resolved = " * ".join(f"u(abs(v(xquant.xc{k}.outl) - v(xquant.xc{k}.outr)) - {0.8 * vdd:.4g})"
                          for k in range(model_blocks.ELEMENTS))
    saved = " ".join(f"v({probe})" for probe in probes(comparators))
    release = RELEASE_PERIODS * PERIOD_NS
    stop = first + (cycles - 1) * PERIOD_NS + STOP_AFTER
    text = DECK.format(header=setting["header"], netlist=setting["netlist"],
                       quantizer=deck.inline(deck.ROOT / "netlists/quantizer.spice"),
                       loads=deck.inline(deck.ROOT / "benches/clock_loads.inc"), clock_start=f"{CLOCK_START_NS:g}",
                       period=f"{PERIOD_NS:g}", release=f"{release:.1f}", release_end=f"{release + 2:.1f}",
                       pump=pwl(pump), step=pwl(step), center=pwl(center), blocks="\n".join(blocks), level=level,
                       hold_period=f"{HOLD_PERIOD_S:g}", half_vdd=f"{vdd / 2:.4g}", resolved=resolved, stop=f"{stop:.0f}",
                       probes=saved, name=name, reference=REFERENCE.format(name=name, probes=saved) if nominal else "")
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def read_search(path, comparators, vdd, full_scale):
    """Thresholds at w in volts, the misplaced decisions, the latched changes and the pins' full scale.

    Raises on a missing or extra latch pulse, an unresolved comparator, a latched output that holds
    another decision than its StrongARM or changes before the pump has taken it, and a search whose
    levels did not follow its decisions. A latched change after the pump leaves the search as it
    was and is counted.
    """
    comparators = list(comparators)
    wave = waves.read_wrdata(path, probes(comparators))
    time = wave["time"]
    pulses = quantizer.latch_pulses(time, wave["lat"], wave["p1d"], vdd)
    pulses = pulses[pulses[:, 0] > cycle_start(FIRST_CYCLE) * 1e-9]
    cycles = len(comparators) * DECISIONS
    if len(pulses) != cycles:
        raise ValueError(f"{path.name}: {len(pulses)} latch pulses in the search, {cycles} expected")

    # Take the level of w from the input just before each decision
    level = waves.sample(time, wave["up"] - wave["un"], pulses[:, 0] - SAMPLE_LEAD_NS * 1e-9)
    size = steps(full_scale)
    thresholds, misplaced, changes = [], 0, 0
    strobes = pulses[:, 3]
    ends = numpy.append(pulses[1:, 0], time[-1])
    for index, k in enumerate(comparators):
        block = slice(index * DECISIONS, (index + 1) * DECISIONS)
        outl, outr, q = wave[f"xquant.xc{k}.outl"], wave[f"xquant.xc{k}.outr"], wave[f"th{k}"]

        # Take each decision from the latch at the strobe, the fall of p1d
        left, right = (waves.sample(time, side, strobes[block]) for side in (outl, outr))
        decision = (waves.sample(time, q, strobes[block]) > vdd / 2).astype(int)
        crossings = numpy.concatenate([waves.rising_edges(time, q, vdd / 2),
                                       quantizer.falling_edges(time, q, vdd / 2)])

        # Refuse a decision that the StrongARM has not made, or that its latch does not hold
        unresolved = numpy.flatnonzero(numpy.abs(left - right) < vdd / 2)
        if len(unresolved):
            raise ValueError(f"comparator {k}: unresolved at the strobe of decision {int(unresolved[0])}")
        if numpy.any((left < right).astype(int) != decision):
            raise ValueError(f"comparator {k}: its latch holds another decision than its StrongARM")

        # Refuse a change before the pump has taken the decision, and count those after it
        # ngspice flips a held SR latch now and then at the clock edge that starts the next p1, which
        # a step held near 0.1 ns through that edge removes (doc/failures.md, Model).
        for i, (strobe, end) in enumerate(zip(strobes[block], ends[block])):
            pumped = (cycle_start(FIRST_CYCLE + index * DECISIONS + i) + PUMP_END) * 1e-9
            if numpy.any((crossings > strobe) & (crossings <= pumped)):
                raise ValueError(f"comparator {k}: its latched output changed before the pump took decision {i}")
            changes += int(numpy.count_nonzero((crossings > pumped) & (crossings <= end)))

        # Check that the deck's search took the steps that its decisions asked for
        center = model_blocks.ideal_thresholds()[k] * full_scale
        expected = model_blocks.search_levels(decision, center, size[0])
        if numpy.max(numpy.abs(level[block] - expected)) > 0.25 * size[-1]:
            raise ValueError(f"comparator {k}: the search levels differ from its decisions' steps")
        try:
            found, wrong = model_blocks.bracket_threshold(level[block], decision)
        except ValueError as error:
            raise ValueError(f"comparator {k}: {error}") from None
        thresholds.append(found)
        misplaced += wrong
    full_scale_pins = float(numpy.mean(wave["vrefp"] - wave["vrefn"]))
    return numpy.array(thresholds), misplaced, changes, full_scale_pins


def errors_in_steps(thresholds, comparators, full_scale_pins):
    """Error of each found threshold against its ideal value, in steps of the pins' full scale."""
    ideal = model_blocks.ideal_thresholds()[list(comparators)]
    return (numpy.asarray(thresholds) / full_scale_pins - ideal) / model_blocks.STEP_FS


def thresholds(setting, folder, times, tag):
    """All seven thresholds of the run's corner and sample, in units of full scale at the pins.

    Returns the thresholds, the misplaced decisions, the latched changes in hold and the full scale
    at the pins.
    """
    vdd = float(setting["vdd"])
    print(f"{tag}: threshold search on the clock generator, {DECISIONS} decisions a threshold to "
          f"{RESOLUTION_STEPS:.4f} step", flush=True)
    search_scale = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    comparators = range(model_blocks.ELEMENTS)
    path = write_deck(setting, folder, comparators, search_scale, False, name=f"{tag}_thresholds")
    blocks.timed("thresholds", lambda: deck.run(path, folder / f"{tag}_thresholds.log"), times, tag)
    found, misplaced, changes, full_scale = read_search(folder / f"{tag}_thresholds.dat", comparators, vdd,
                                                        search_scale)
    return found / full_scale, misplaced, changes, full_scale
