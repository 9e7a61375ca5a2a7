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
              quantizer: 7 StrongARM + SR latch on a res_high_po ladder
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
each by `make extracted`, and the kit's model scales each merged device's mismatch by its
multiplier. The other cells are simulated from their schematics with estimated wire loads.

## Results

Every figure below comes from the last run of `.ci/run`, on a fresh clone of commit 55fd644 on
2026-12-22 (signoff 1.6c, 8 cores, 1784 s of wall time). Its design is that of c60212d, whose run
gave the same table of figures. The whole-modulator rows simulate the OTA
and the DAC array extracted from their layouts and the other cells from their schematics. The
worst of the slow, typical and fast corners is given unless the row names one. The five crossings
of the specification's ranges are in `doc/crossings.md`.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| convert, mean-code error at dcin -0.7, 0, +0.7 | at most 1 %FS | 0.3125 %FS, 0 unresolved decisions | tt and fast at dcin -0.7, fast at +0.7 | met |
| convert_mismatch, three samples at zero input | at most 1 %FS | 0.4464 %FS | tt, sample 2 | met |
| code_mismatches (the project's own row) | 0 | 0 | every corner | met |
| ota_gain | at least 60 dB | 65.45 dB | slow | met |
| ota_gain_mismatch (the project's own row), ten samples | at least 60 dB | 65.12 dB | tt, sample 9 | met |
| noise, estimate from .noise and kT/C | at most 40 uVrms | 25.6 uVrms | fast | met |
| wake_bias, sleep_us of 0 and 1000 | at most 10 us | 0.19 us | slow, 1000 | met |
| wake_cm1 | at most 10 us | 5.06 us | slow, 0 | met |
| wake_cm2 | at most 10 us | 9.94 us | slow, 0 | met, with 0.06 us to spare |
| sleep_current, VDDA, VREFP, VREFN, VCM and both inputs | at most 1 uA | 0.224 uA | slow | met |
| active_current | at most 400 uA | 118.5 uA | tt | met |
| int1_pm, worse of p1 and p2 | at least 60 deg | 68.1 deg | fast | met |
| int1_cm_pm | at least 45 deg | 122.9 deg | slow | met |
| int2_pm | at least 60 deg | 96.2 deg | slow | met |
| int2_cm_pm | at least 45 deg | 127.1 deg | slow | met |
| bias_startup, ramps of 1 us and 1 ms | at most 10 us | 0.10 us | slow, 1 us | met |
| quantizer_gain (the project's own row) | 0.8 to 1.2 | 0.93 to 1.07 | slow to fast | met |
| quantizer_threshold_error (own) | at most 0.25 step | 0.224 step | slow | met |
| quantizer_latched_changes (own) | 0 | 0 | every corner | met |
| quantizer_decision_margin (own) | at least 1 ns | 1.76 ns | fast | met |
| sndr, sndr_dwa_off, sfdr, model_agreement | | | | model not built, pending |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | | | not built, pending |

The drawn cells' own configurations passed in the same run. `signoff/ota.toml` gives 65.45 dB of
OTA gain at slow on the extracted OTA, with DRC, LVS and the planted short-channel fault caught,
and `signoff/dac_caps.toml` passes DRC, LVS, the planted crossed-unit fault and the unit match,
whose largest difference from the units' mean is 0.0055 % of a unit at fast (0.2 % allowed).
The final common modes lie within 5 mV of VCM at every corner, the worst 4.97 mV low (cm2 at
slow).

### Run times

The table below is the run-time summary that the same `.ci/run` printed (`scripts/run_times.py`,
from the run folders). Each run's time is its wall time with eight runs at once on the 8 cores.

| Bench | Runs | Longest run (min) | Summed (min) |
|---|---|---|---|
| convert | 12 | 12.0 | 133.0 |
| quantizer | 3 | 11.1 | 30.8 |
| wake | 6 | 4.9 | 17.6 |
| sleep | 3 | 1.9 | 5.5 |
| clock | 3 | 1.7 | 4.6 |
| active | 1 | 2.0 | 2.0 |
| ota_ac, loop, noise, startup, and the OTA and DAC array configurations | 34 | 0.1 | 0.6 |
| all | 62 | 12.0 | 194.1 |

In that run a conversion took 587 to 720 s of ngspice, CI 1784 s and the runs 194.1 minutes in
sum, within the 12 minutes, the 30 minutes aimed at and the 200 minutes that would let CI finish
within 120 minutes on 2 cores. The run of c60212d, on the same design, took 642 to 822 s for a
conversion, 1964 s in all and 215.9 minutes in sum, over all three. With no margin between the
two runs, `run_time` stays open in `signoff/pending`, and `doc/failures.md` records the three
attempts.

## Running it

You need the machine's tools: ngspice 45 with XSPICE and d_cosim, xschem, Verilator, Icarus
Verilog, Magic, the SKY130 kit under `$PDK_ROOT`, and the `signoff` command, which is the project's
sign-off. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`
means that every item that fails is on the pending list, `signoff/pending`, which `make test`
prints. Both commands install the Python packages that the project imports.

| Command | What it does |
|---|---|
| `make convert` | Netlists the cells, builds the cosimulated logic and the layouts, extracts the OTA, and runs the whole modulator at the typical corner at dcin of -0.7, 0 and +0.7. It exits 0 when the conversion rows are met, and names each row that no bench measures yet (model_agreement until the model exists) |
| `make test` | Builds everything, runs the unit tests, prints the pending list, runs `signoff run` on every configuration in `signoff/` and prints each bench's run times |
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
phase loads), from the same `.ci/run` of 55fd644.

| Gap | Use | tt | slow | fast | Project row |
|---|---|---|---|---|---|
| lat rise to p1d fall | decision, then the logic's strobe | 2.97 ns | 3.74 ns | 2.47 ns | |
| lat low to p2d rise | sum reset after the comparators' reset | 25.6 ns | 34.0 ns | 21.3 ns | at least 1 ns |
| p1 fall to p2 rise | | 31.97 ns | 41.7 ns | 26.8 ns | at least 20 ns |
| p1d fall to p2d rise | selects settle before the DAC connects | 29.2 ns | 38.2 ns | 24.5 ns | at least 12 ns |
| p2d fall to p1 rise | | 15.1 ns | 19.9 ns | 12.6 ns | at least 10 ns |

## Files

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells in xschem: clkgen, bias, ota, cmfb, tg, dac_caps, dac_switch, int2_caps, ffsum, comparator, ladder |
| `netlists/` | int1, int2, quantizer, sdm_core, the cosimulated DWA logic and the macro top |
| `rtl/` | The DWA logic and its d_cosim wrapper |
| `benches/` | One bench for each transistor row of the limits, the quantizer, clock and DAC unit benches |
| `layout/` | Magic Tcl scripts of the OTA and the capacitor array |
| `scripts/` | The layout picture, the conversion row reader, the merger of the extracted OTA's fingers and the run-time reader |
| `crossings/` | The configuration that adds the crossing corners for `make crossings` |
| `sonde_tally/` | Measurement code: mean code, settling, noise, quantizer thresholds, waveform reading |
| `signoff/` | The sign-off configurations (the whole macro, the drawn OTA, the drawn capacitor array), the locked limits and the pending list |
| `doc/` | The design review table and the design failures met |
| `tests/` | Unit tests, in `tests/cases/` the decks that the project wrote for them, and in `tests/faults/` the planted faults |
