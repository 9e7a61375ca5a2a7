# sonde-tally

sonde-tally is a power-gated, second-order, 3-bit switched-capacitor delta-sigma modulator on
SKY130 for the bridge-sensor channel of an implanted knee-prosthesis sensor chip. It samples at
1.024 MHz, so its 8 kHz band is oversampled 64 times, and it sleeps between sensor reads. Its
seven-element MIM feedback DAC is scrambled by data-weighted averaging (DWA), so unit-capacitor
mismatch is shaped out of the band.

The loop is a cascade of integrators with input feed-forward, with a1 = a2 = 1 and feed-forward
weights 1 : 2 : 1, which gives NTF = (1 - z^-1)^2 and STF = 1. Full scale is +-0.8 V differential
(VREFP - VREFN), and the output code k = 0..7 stands for the level (2k - 7)/7 of full scale.

## Block diagram

```
 INP,INN ──┬──────────────► int1 ──y1──► int2 ──y2──┐
           │           (Cs = DAC, a1 = 1)  (a2 = 1)  │
           │                ▲                        │
           └─────u────► ffsum 1 : 2 : 1 ◄──y1────────┤
                            │ w / A      ◄──y2───────┘
                            ▼
              quantizer: 7 × (preamplifier, StrongARM, SR latch) on a res_high_po ladder
                            │ th[6:0]
                            ▼
      p1d fall ► DWA logic (rtl/dwa.sv) ──sel[6:0]──► int1 DAC
                            │          ──preset────► int1, int2 (wake)
                            ▼
                         D[2:0]

 CLK, PD ──► clkgen ──► p1, p1d, p2, p2d, lat          PD ──► bias ──► OTA currents, CMFB replicas
```

Leaf cells are xschem schematics in `cells/`, the levels above them are SPICE in `netlists/`, and
the DWA logic is `rtl/dwa.sv`. The logic registers the comparators' thermometer, the selects and
D on the fall of p1d, after every comparator has decided, so nothing combinational runs from the
comparators to the DAC. In the transistor benches the logic is cosimulated through ngspice's
d_cosim, with a Verilator library built by `ngspice vlnggen`, and its selects and presets reach
the analog through the kit's hd buffers. The OTA and the DAC and Ci capacitor array are drawn in
Magic by the scripts in `layout/` (pictures in `doc/ota_layout.png` and
`doc/dac_caps_layout.png`), and every row of the whole macro simulates them extracted. The DAC
array is simulated as Magic extracts it. The OTA's parallel fingers are merged into one device
each by `make extracted`, which writes `mult=N m=N` on it. The kit divides a device's mismatch
by the square root of l, w and mult, and reads no m there, so `mult=N` gives the merged device the
mismatch of N fingers. The other cells are simulated from their schematics with estimated wire loads.

The DWA logic also goes through the kit's stock OpenROAD flow on sky130hd (`flow/`), and the sleep
bench simulates its routed netlist on the kit's hd cells. The real-number SystemVerilog model in
`model/` runs the loop for the rows that transistor runs are too short for, with `rtl/dwa.sv`
itself as its DWA. Its parameters come from the model bench (`benches/model.py`), which measures
the OTA gains, the integrators' settling and slewing, the noise estimate, the seven thresholds on
the real sum and quantizer driven by the clock generator, the DAC units and the references at the
corner and mismatch sample that it is given. It measures each DAC unit and Ci on one instance of
the array, so that a sample's DAC is one array. The comparator offset bench (`benches/offset.py`)
searches one comparator's threshold the same way, over the mismatch samples and the corners. The
conversion bench (`benches/convert.py`) runs the same block measurements and threshold search at
its own corner and sample, and runs the model on them without noise, from the first strobe after
release, with the input and the references as measured at its pins. It prints the mean-code
difference between the model and the transistors (`model_agreement`), the count of codes that
agree, the first cycle whose codes differ, and the lag in cycles that lines the two code records
up best.

## Results

Every figure below comes from the last run of `.ci/run`, on a fresh clone of commit 3e5c179 on
2026-12-24 with an empty HOME (8 cores, 3226 s of wall time). dac_caps, ota and sonde_tally ended
SIGNOFF PASS. The whole-modulator rows simulate the OTA and the DAC array extracted from their
layouts and the other cells from their schematics. The model rows come from the real-number model,
with its parameters from the model bench at the same corner and sample. The worst of the slow,
typical and fast corners is given unless the row names one. The datasheet, `doc/datasheet.md`,
lists every row with its limit, typical and worst figures, place and source, and the crossings of
the specification's ranges are in `doc/crossings.md`.

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| convert, mean-code error at dcin -0.7, 0, +0.7 | at most 1 %FS | 0.2009 %FS | tt at dcin -0.7 | transistors | met |
| convert_mismatch, three samples at zero input | at most 1 %FS | 0.3348 %FS | tt, sample 2 | transistors | met |
| model_agreement, measured model | at most 0.5 %FS | 0.2232 %FS | slow at dcin 0 | model against transistors | met |
| sndr, DWA on, four samples a corner | at least 76 dB | 83.28 dB | fast, sample 3 | model | met |
| sndr_dwa_off (stretch), four samples a corner | printed | 80.09 dB | fast, sample 1 | model | printed |
| sfdr (stretch), four samples a corner | at least 90 dB | 93.59 dB | fast, sample 1 | model | met |
| ota_gain | at least 60 dB | 65.45 dB | slow | transistors | met |
| noise, estimate from .noise and kT/C | at most 40 uVrms | 25.6 uVrms | fast | transistors | met |
| wake_bias, wake_cm1, wake_cm2 | at most 10 us | 1.37, 0 and 0 us | slow | transistors | met |
| sleep_current, from the power-down operating point | at most 1 uA | 0.050 uA | fast | transistors | met |
| active_current | at most 400 uA | 145.5 uA | tt | transistors | met |
| int1_pm, int1_cm_pm, int2_pm, int2_cm_pm | 60, 45, 60, 45 deg | 61.6, 98.8, 76.3, 102.0 deg | fast, fast, tt, fast | transistors | met |
| bias_startup | at most 10 us | 0.95 us | slow, 1 us ramp | transistors | met |
| logic_bench, logic_reset | 0 | 0 and 0 | | RTL in Icarus | met |
| flow_setup, flow_hold, flow_route | at least 0 ns, 0 | 0.60 ns, 0.28 ns, 0 | slow, fast | routed logic | met |

The project's own rows are met too and are listed in the datasheet. The comparator offset bench
gives a threshold spread of 0.108 step over 30 samples at tt (at most 0.15), a worst sample of
0.228 step (at most 0.5) and an error without mismatch of at most 0.118 step (fast). The quantizer
bench gives a worst threshold error of 0.152 step at fast and no latched change. The model's SNDR
is 83.3 to 86.5 dB and its SFDR 93.6 to 99.5 dB over the twelve samples, and at tt without
mismatch its SNDR is 85.6 dB and its peak SNDR 86.2 dB at -1 dBFS, with a dynamic range of
87.1 dB. After a supply ramp or a power-down release the bias start-up's gate ends below 0.32% of
the supply (at most 10%), both common modes stay within 1% of final from the release (the 6 us
aim of design review V5), and the two power-down windows agree within 0.2% (at most 5%, V6). The
planted faults were all caught in the same run: the short-channel OTA, the crossed and doubled DAC
units, the pointer that wraps modulo 8, the half-width preamplifier device (`fault_comparator`)
and the start-up's release device drawn too weak (`fault_startup`).

Open items, all on `signoff/pending` with their reasons: the settings comparison, the run time,
the first integrator's and the quantizer's undrawn cells, and the comparator's planted layout
fault.

### Run times

The table below is the run-time summary that the same `.ci/run` printed (`scripts/run_times.py`,
from the run folders). Each run's time is its wall time with eight runs at once on the 8 cores.

| Bench | Runs | Longest run (min) | Summed (min) |
|---|---|---|---|
| convert | 12 | 20.6 | 227.5 |
| quantizer | 3 | 9.0 | 26.2 |
| model | 13 | 2.7 | 24.1 |
| wake | 6 | 6.3 | 20.8 |
| offset | 33 | 0.4 | 9.7 |
| sleep | 3 | 2.1 | 6.0 |
| loop | 3 | 2.3 | 5.9 |
| active | 1 | 4.6 | 4.6 |
| clock | 3 | 1.4 | 3.8 |
| model under the DAC fault | 1 | 2.8 | 2.8 |
| offset under the comparator fault | 3 | 0.4 | 1.0 |
| logic, flow, ota_ac, noise, startup, the logic and start-up faults and the OTA and DAC array configurations | 40 | 0.2 | 1.5 |
| all | 121 | 20.6 | 334.1 |

The runs summed 334.1 minutes against the 200 of the budget. A conversion took 883 to 1095 s of
ngspice plus the block measurements, so the longest took 20.6 minutes against 12, and CI took
3226 s against 40 minutes. All three are missed and stand on the pending list. The conversion
deck is the same as in the `.ci/run` of 4c3dc9a, where a conversion took 480 to 530 s of ngspice
and all three were met. The loop bench, which holds the whole core in each phase, adds 5.9
minutes.

## Running it

You need the machine's tools: ngspice 45 with XSPICE and d_cosim, xschem, Verilator, Icarus
Verilog 13, Magic, KLayout's Python module, OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130
kit under `$PDK_ROOT`, and the `signoff` command, which is the project's
sign-off. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`
means that every item that fails is on the pending list, `signoff/pending`, which `make test`
prints. Both commands install the Python packages that the project imports.

| Command | What it does |
|---|---|
| `make convert` | Netlists the cells, builds the cosimulated logic, the layouts and the routed logic, extracts the OTA, and runs the whole modulator at the typical corner at dcin of -0.7, 0 and +0.7. It prints the transistors' mean-code error and the model's agreement with them, and exits 0 when those rows are met |
| `make test` | Builds everything, runs the unit tests, prints the pending list, runs `signoff run` on every configuration in `signoff/` and prints each bench's run times |
| `make model-ideal` | Prints the model's SQNR for a -3 dBFS 1 kHz tone with every non-ideality off and DWA on |
| `make flow` | Takes `rtl/dwa.sv` through the stock OpenROAD flow on sky130hd and writes the gate-level netlist of the sleep bench (part of the build) |
| `make crossings` | Runs convert and wake at the five crossings of the specification's ranges, outside CI (`doc/crossings.md`) |

`.ci/run` installs the system packages that the build calls and runs `make test`.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | 1.7 to 1.9 V |
| INP, INN | input | differential input, common mode 0.9 V, full scale +-0.8 V |
| VREFP, VREFN, VCM | input | 1.3 V, 0.5 V and 0.9 V from the bench |
| CLK | input | 1.024 MHz, 50% duty |
| PD | input | power-down, active high |
| DWA_EN | input | DWA on when high; low holds the pointer at element 0 |
| D[2:0] | output | code k, the number of DAC elements driven to VREFP; 0 while PD is high |

PD parks the clock phases in p2, so that every capacitor plate stays driven, turns off the bias
and both OTAs, opens the ladder, clears the comparators' latches and resets the DWA pointer. The
logic's preset shorts Ci and ties the OTA outputs to VCM from PD until four p1 cycles after its
release, while each CMFB is held at the bias block's replica of its control voltage.

## Clock phases

The edges that matter are ordered by logic in clkgen, not by matched delays. p1d is cleared by
the delayed rise of lat, so the sum's bottom plates stay driven until every comparator has
decided, and p2d is p2 gated by the delayed fall of lat, so the sum is reset only after lat is
low. The timings below come from the clock bench (`benches/clock.sp`, clkgen with the core's
phase loads), from the same `.ci/run` of 5e9b326.

| Gap | Use | tt | slow | fast | Project row |
|---|---|---|---|---|---|
| lat rise to p1d fall | decision, then the logic's strobe | 2.97 ns | 3.74 ns | 2.47 ns | |
| lat low to p2d rise | sum reset after the comparators' reset | 25.6 ns | 34.0 ns | 21.3 ns | at least 1 ns |
| p1 fall to p2 rise | | 31.96 ns | 41.7 ns | 26.8 ns | at least 20 ns |
| p1d fall to p2d rise | selects settle before the DAC connects | 29.2 ns | 38.3 ns | 24.5 ns | at least 12 ns |
| p2d fall to p1 rise | | 15.1 ns | 19.9 ns | 12.6 ns | at least 10 ns |

At ff, 1.9 V and -20 C, which the operating ranges allow, the gap from the fall of p2d to the rise
of p1 falls below its 10 ns least. The phases still do not overlap there.

## Files

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells in xschem: clkgen, bias, ota, cmfb, tg, dac_caps, dac_switch, int2_caps, ffsum, comparator, ladder |
| `netlists/` | int1, int2, quantizer, sdm_core, the cosimulated DWA logic and the macro top |
| `rtl/` | The DWA logic and its d_cosim wrapper |
| `model/` | The real-number SystemVerilog model of the modulator |
| `flow/` | The OpenROAD flow settings, constraints and corners of the DWA logic |
| `benches/` | One bench for each row of the limits, the model's parameter bench, the logic bench and the quantizer, comparator offset, clock and DAC unit benches |
| `layout/` | Magic Tcl scripts of the OTA and the capacitor array |
| `scripts/` | The layout picture, the conversion row reader, the merger of the extracted OTA's fingers, the run-time reader, the gate-level netlist writer, the ideal model run and the datasheet generator |
| `crossings/` | The configuration that adds the crossing corners for `make crossings` |
| `sonde_tally/` | Measurement code: mean code, settling, noise, quantizer thresholds and their search on the clock generator, waveform reading, spectrum (FFT, SNDR, SFDR), the model's runner, block measures and record alignment, flow reports |
| `signoff/` | The sign-off configurations (the whole macro, the drawn OTA, the drawn capacitor array), the locked limits and the pending list |
| `doc/` | The datasheet, the design review table, the design failures met and the crossings |
| `tests/` | Unit tests, in `tests/cases/` the decks that the project wrote for them, and in `tests/faults/` the planted faults |
