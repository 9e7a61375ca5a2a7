# sonde-tally

sonde-tally is a power-gated, second-order, 3-bit switched-capacitor delta-sigma modulator on SKY130,
for the bridge-sensor channel of an implanted knee-prosthesis sensor chip. It samples at 1.024 MHz,
so its 8 kHz band is oversampled 64 times, and it sleeps between sensor reads. Its seven-element MIM
feedback DAC is scrambled by data-weighted averaging (DWA), so unit-capacitor mismatch is shaped out of
the band.

The loop is a cascade of integrators with input feed-forward: NTF = (1 - z^-1)^2 and STF = 1, with
a1 = a2 = 1 and feed-forward weights 1 : 2 : 1. Full scale is +-0.8 V differential (VREFP - VREFN).

## Block diagram

```
            p1,p1d,p2,p2d,lat            PD                       preset
   CLK --> [clkgen] ------------------+  |   +-----------------------------------+
                                      |  v   |                                   |
           [bias] --ib1,cmref1-->     v      v                                   |
             |    --ib2,cmref2--> +-------+     +-------+                        |
   INP/INN --+------------------->| int1  |--y1-->| int2  |--y2--+               |
        |    |     (Cs = DAC)     | a1 = 1|  |    | a2 = 1|      |               |
        |    |                    +-------+  |    +-------+      |               |
        |    |                        ^      |                   |               |
        |    |                        | sel  |                   |               |
        |    +-------------->[ffsum 1 : 2 : 1]<------------------+               |
        |                        |  w/A                                          |
        |                        v                                               |
        |          [quantizer: 7 StrongARM + SR latch, ladder/A]                 |
        |                        | th[6:0]                                       |
        |                        v                                               |
        |              [dwa logic (SystemVerilog)] ---- sel[6:0] --> int1 DAC    |
        |                        |                 ---- preset -----------------+
        |                        v
        |                     D[2:0]
```

Leaf cells are xschem schematics in `cells/`, the levels above them are SPICE in `netlists/`, and the
DWA logic is `rtl/dwa.sv`. In the transistor benches the logic is cosimulated through ngspice's d_cosim
with a Verilator library built by `ngspice vlnggen`.

## Results

RESULTS_TABLE

## Running it

You need the machine's EDA set: ngspice 45 with XSPICE and d_cosim, xschem, Verilator, the SKY130 kit
under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the
pending list in `signoff/pending`. Both commands below install the Python packages they import.

| Command | What it does |
|---|---|
| `make convert` | Netlists the cells, builds the cosimulated logic and runs the whole modulator at the typical corner, at dcin of -0.7, 0 and +0.7 |
| `make test` | Builds everything, runs the unit tests, prints the pending list and runs `signoff run` on the whole configuration |

`.ci/run` installs the system packages that the build calls and runs `make test`.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | 1.7 to 1.9 V |
| INP, INN | input | differential input, common mode 0.9 V, full scale +-0.8 V |
| VREFP, VREFN, VCM | input | 1.3 V, 0.5 V and 0.9 V from the bench |
| CLK | input | 1.024 MHz, 50% duty |
| PD | input | power-down, active high. Stops the phases (parked in p2), turns off the bias and both OTAs, opens the ladder, shorts Ci, ties the OTA outputs to VCM, clears the comparators' latches and resets the DWA pointer |
| DWA_EN | input | DWA on when high; low holds the pointer at element 0 |
| D[2:0] | output | code k = 0..7, the number of DAC elements driven to VREFP; 0 while PD is high |

## Files

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells in xschem: clkgen, bias, ota, cmfb, tg, dac_caps, dac_switch, int2_caps, ffsum, comparator, ladder |
| `netlists/` | int1, int2, quantizer, sdm_core, the DWA logic wrapper and the macro top |
| `rtl/` | The DWA logic and its d_cosim wrapper |
| `benches/` | One bench for each row of the limits, plus the quantizer bench |
| `sonde_tally/` | Measurement code: mean code, settling, noise, quantizer thresholds, waveform reading |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | The design review table and the design failures met |
| `tests/` | Unit tests, and in `tests/cases/` the decks the project wrote for them |
