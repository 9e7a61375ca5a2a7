# sonde-tally datasheet

sonde-tally is a power-gated, second-order, 3-bit switched-capacitor delta-sigma modulator macro
on SKY130. It converts the bridge-sensor channel of an implanted knee-prosthesis sensor chip over
an 8 kHz band, sampling at 1.024 MHz (an oversampling ratio of 64), and it sleeps between sensor
reads. Its seven-element MIM feedback DAC is scrambled by data-weighted averaging (DWA), so the
mismatch of its unit capacitors is shaped out of the band.

The loop is a cascade of integrators with input feed-forward. Both integrators have a gain of 1,
and the input and the two integrator outputs are summed 1 : 2 : 1 on capacitors in front of a
seven-comparator flash quantizer. This gives a noise transfer function of (1 - z^-1)^2 and a
signal transfer function of 1. The macro delivers the code k = 0..7 on D[2:0], which stands for
the level (2k - 7)/7 of full scale. A decimation filter on the chip takes the code stream.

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
      p1d fall ► DWA logic ──sel[6:0]──► int1 DAC
                            │  ──preset────► int1, int2 (wake)
                            ▼
                         D[2:0]

 CLK, PD ──► clkgen ──► p1, p1d, p2, p2d, lat          PD ──► bias ──► OTA currents, CMFB replicas
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog and logic supply, 1.7 to 1.9 V |
| INP, INN | input | differential input, common mode 0.9 V, full scale +-0.8 V |
| VREFP, VREFN | input | references, 1.3 V and 0.5 V, each loaded by the ladder's 8 uA and the DAC's charge |
| VCM | input | common mode, 0.9 V |
| CLK | input | 1.024 MHz, 50% duty |
| PD | input | power-down, active high |
| DWA_EN | input | DWA on when high, pointer held at element 0 when low |
| D[2:0] | output | code k, the number of DAC elements driven to VREFP, 0 while PD is high |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDDA | 1.7 to 1.9 V |
| Temperature | -20 to 85 C |
| Full scale | +-0.8 V differential, VREFP - VREFN |
| Clock | 1.024 MHz |
| Input source | the chip's bridge-sensor amplifier, characterised here through 1 kOhm and 10 pF a side |
| References | from the chip, characterised through 100 Ohm with 1 nF at each pin |

The sign-off corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.7 V, -20 C, resistors and
capacitors high) and fast (ff, 1.9 V, 85 C, resistors and capacitors low). The crossings of these
ranges are in `doc/crossings.md`.

## Clock phases and timing

The clock generator makes two non-overlapping phases from CLK. In p1 the input is sampled on the
DAC units, the second integrator samples y1 and the sum w is formed. The comparators latch on
`lat`, which rises with the fall of p1, while the sum's bottom plates are still driven by p1d. The
fall of p1d is the logic's strobe. The DWA logic registers the thermometer on it and sets the
selects and D, and in p2d the DAC units connect to the references. The order of these edges is
made by logic in the clock generator, not by matched delays.

| Gap | Use | tt | slow | fast | Least |
|---|---|---|---|---|---|
| lat rise to p1d fall | decision, then the logic's strobe | 2.97 ns | 3.74 ns | 2.47 ns | |
| lat low to p2d rise | sum reset after the comparators' reset | 25.6 ns | 34.0 ns | 21.3 ns | 1 ns |
| p1 fall to p2 rise | | 31.96 ns | 41.7 ns | 26.8 ns | 20 ns |
| p1d fall to p2d rise | selects settle before the DAC connects | 29.2 ns | 38.2 ns | 24.5 ns | 12 ns |
| p2d fall to p1 rise | | 15.1 ns | 19.9 ns | 12.6 ns | 10 ns |

The gaps come from the clock bench (`benches/clock.sp`, the clock generator with the core's phase
loads) in the `.ci/run` of 4b703e8. At ff, 1.9 V and -20 C, which the operating ranges allow, the
gap from the fall of p2d to the rise of p1 falls below its 10 ns least. The phases still do not
overlap there. D[2:0] is valid from the fall of p1d plus the logic's delay until the next fall of
p1d. Read it on the rise of p2.

## Quantizer

The sum w reaches the seven comparators through 400 fF units (1 : 2 : 1), attenuated by about
five. Each comparator has a preamplifier ahead of its StrongARM latch. The preamplifier compares
the sum with its ladder tap in one four-input stage: 12/1 lvt devices in weak inversion on a
shared tail, with 300 kOhm poly loads and a gain near six. Its gate load on the sum stays the same
through the decision, and the StrongARM's kick lands on the preamplifier's outputs, not on the
sum. The StrongARM's own offset is divided by the preamplifier's gain. An SR latch holds each
decision from the fall of p1 until the next decision, and PD clears it and switches off the
preamplifier. The offset bench searches one comparator's threshold at the sum to 1/64 step on the
real clock generator, and the model bench searches all seven at each of its samples.

## Power modes and wake

While PD is high the macro is asleep. The clock phases stop in p2, so every capacitor plate stays
driven, and the bias and both OTAs are off, the ladder is open, the comparators' latches are
cleared and the DWA pointer is reset. No charge is trusted to survive a sleep. From PD's fall the
logic's preset holds both integrators reset, with their outputs at VCM and each common-mode
feedback capacitor at the bias block's replica of its control voltage, for four p1 cycles while
the bias settles. The first codes after a wake are valid once the common modes have settled
(the wake rows below, at most 10 us).

| Mode | PD | Supply current |
|---|---|---|
| Converting | low | the active_current row |
| Asleep, clock running | high | the sleep_current row |

The sleep_current row is taken from the power-down operating point with the clock running, where
every node that floats in power-down has come to rest. After a conversion the current falls
towards that figure as 1/t, as the OTAs' first-stage nodes relax through their loads (design review
V6). The bias block's start-up turns itself off once the core runs, and the start-up and wake
benches check that at every corner.

## The model

The SNDR rows come from a real-number SystemVerilog model of the loop (`model/`), because a
transistor run of 65,536 cycles is far too long. Each integrator leaks by about its capacitor ratio
over the OTA's DC gain, and settles in p2 by slewing at its measured rate and then exponentially
with its measured time constant. The input-referred noise estimate enters as a seeded white
sequence whose in-band share equals it. The seven thresholds are searched to 1/64 step on the real sum and
quantizer, driven by the clock generator, mismatch included, and the DAC uses the seven measured element capacitances. The
DWA is `rtl/dwa.sv` itself. The model bench (`benches/model.py`) measures all of these at the
corner and mismatch sample it is given, then runs a -3 dBFS 1 kHz tone of 65,536 samples with
DWA on and off. With every non-ideality off the model gives 93.6 dB of SQNR (`make model-ideal`).

## Results

Each row of the specification and each of the project's own rows is listed below with its limit,
its typical figure (tt without mismatch), its worst figure, where that figure was found and its
source. A model figure comes from the
real-number SystemVerilog model in `model/`, whose parameters the model bench measures on the
transistor blocks at the same corner and mismatch sample. A transistor figure names the cells
that were simulated extracted from their layouts, the others being simulated from their
schematics with estimated wire loads. A row marked open is on the pending list, with its reason
below.

<!-- generated by scripts/datasheet.py: results -->
Generated by scripts/datasheet.py from spec/values.csv of the .ci/run of 3e5c179. Typical is the figure at tt without mismatch, the worst over the row's inputs there. Worst is the row's worst over its corners, inputs and samples.

| Row | Limit | Typical | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| Mean-code error, whole modulator on transistors, typical corner | at most 1 | 0.2009 | 0.2009 | %FS | tt dcin=-0.7 | transistors, dac_caps and ota extracted | met |
| Mean-code error, whole modulator on transistors, every corner | at most 1 | 0.2009 | 0.2009 | %FS | tt dcin=-0.7 | transistors, dac_caps and ota extracted | met |
| Mean-code error at zero input over mismatch samples | at most 1 |  | 0.3348 | %FS | tt dcin=0.0 sample 2 | transistors, dac_caps and ota extracted | met |
| OTA DC gain, first-integrator loads | at least 60 | 65.76 | 65.45 | dB | slow | transistors, dac_caps and ota extracted | met |
| Input-referred noise 10 Hz to 8 kHz (estimate from .noise and kT/C) | at most 40 | 21.9 | 25.62 | uVrms | fast | transistors, dac_caps and ota extracted | met |
| SNDR, -3 dBFS 1 kHz tone, DWA on (model) | at least 76 | 85.63 | 83.28 | dB | fast sample 3 | model, parameters from transistor blocks | met |
| SNDR, -3 dBFS 1 kHz tone, DWA off (model) | printed, no limit | 85.37 | 80.09 | dB | fast sample 1 | model, parameters from transistor blocks | stretch, printed |
| SFDR, -3 dBFS 1 kHz tone, DWA on (model) | at least 90 | 98.96 | 93.59 | dB | fast sample 1 | model, parameters from transistor blocks | stretch, met |
| Mean code of the model against the transistor run | at most 0.5 | 0.1116 | 0.2232 | %FS | slow dcin=0.0 | transistors, dac_caps and ota extracted | met |
| Bias current within 1% of final after power-down release | at most 10 | 0.7052 | 1.369 | us | slow sleep_us=1000 | transistors, dac_caps and ota extracted | met |
| First integrator output common mode within 1% of final after power-down release | at most 10 | 0 | 0 | us | tt sleep_us=0 | transistors, dac_caps and ota extracted | met |
| Second integrator output common mode within 1% of final after power-down release | at most 10 | 0 | 0 | us | tt sleep_us=0 | transistors, dac_caps and ota extracted | met |
| Supply current in power-down, clock running | at most 1 | 0.004127 | 0.04969 | uA | fast | transistors, dac_caps and ota extracted | met |
| Supply current while converting | at most 400 | 145.5 | 145.5 | uA | tt | transistors, dac_caps and ota extracted | met |
| First integrator differential loop phase margin, worst phase | at least 60 | 62.73 | 61.56 | deg | fast | transistors, dac_caps and ota extracted | met |
| First integrator common-mode loop phase margin, worst phase | at least 45 | 99.49 | 98.82 | deg | fast | transistors, dac_caps and ota extracted | met |
| Second integrator differential loop phase margin, worst phase | at least 60 | 76.28 | 76.28 | deg | tt | transistors, dac_caps and ota extracted | met |
| Second integrator common-mode loop phase margin, worst phase | at least 45 | 102.6 | 102 | deg | fast | transistors, dac_caps and ota extracted | met |
| Bias current within 1% of final after the supply ramp | at most 10 | 0.2998 | 0.9525 | us | slow ramp_us=1 | transistors, ota extracted | met |
| DWA logic against its reference model, mismatched words | at most 0 | 0 | 0 |  | tt | RTL in Icarus | met |
| Outputs unknown after reset (Icarus) | at most 0 | 0 | 0 |  | tt | RTL in Icarus | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 0.5961 | 0.5961 | ns | tt | routed layout | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.2821 | 0.2821 | ns | tt | routed layout | met |
| Routing and DRC violations after the stock flow | at most 0 | 0 | 0 |  | tt | routed layout | met |
| First integrator output common mode within 1% of final, aim of design review V5 | at most 6 | 0 | 0 | us | tt sleep_us=0 | transistors, dac_caps and ota extracted | met |
| Second integrator output common mode within 1% of final, aim of design review V5 | at most 6 | 0 | 0 | us | tt sleep_us=0 | transistors, dac_caps and ota extracted | met |
| Bias start-up gate after power-down release, in percent of the supply | at most 10 | 0.2313 | 0.3153 | % | fast sleep_us=0 | transistors, dac_caps and ota extracted | met |
| Power-down current of the earlier window over the later one, aim of design review V6 | at least 0.95, at most 1.05 | 1 | 0.9983 |  | slow | transistors, dac_caps and ota extracted | met |
| SNDR, -3 dBFS 1 kHz tone, DWA on, typical corner without mismatch (model) | at least 76 | 85.63 | 85.63 | dB | tt | model, parameters from transistor blocks | met |
| Peak SNDR over input level, 1 kHz tone, DWA on (model) | printed, no limit | 86.16 | 86.16 | dB | tt | model, parameters from transistor blocks | stretch, printed |
| Dynamic range, 1 kHz tone, DWA on (model) | printed, no limit | 87.06 | 87.06 | dB | tt | model, parameters from transistor blocks | stretch, printed |
| Threshold error of one comparator at the sum, without mismatch | at most 0.15 | 0.0083 | 0.118 | step | fast | schematic | met |
| Spread of one comparator's threshold error at the sum over mismatch samples | at most 0.15 | 0.0083 | 0.1079 | step | tt, sigma of 30 samples | schematic | met |
| Largest threshold error of one comparator at the sum over mismatch samples | at most 0.5 | 0.0083 | 0.2276 | step | tt sample 9 | schematic | met |
| Bias start-up gate after the supply ramp, in percent of the supply | at most 10 | 0.2322 | 0.3164 | % | fast ramp_us=1 | transistors, ota extracted | met |
| Effective quantizer gain against the ladder's, kickback included | at least 0.8, at most 1.2 | 0.9995 | 0.9556 |  | fast | schematic | met |
| Cycles whose integrated code, D and registered thermometer disagree | at most 0 | 0 | 0 |  | tt dcin=-0.7 | transistors, dac_caps and ota extracted | met |
| OTA DC gain over mismatch samples, first-integrator loads | at least 60 | 65.76 | 65.1 | dB | tt sample 2 | transistors, dac_caps and ota extracted | met |
| Worst threshold error at the sum, without mismatch, over every setting of y1 and y2 | at most 0.25 | 0.0501 | 0.1522 | step | fast | schematic | met |
| Decisions whose latched output changes after it is made, before the next latch | at most 0 | 0 | 0 |  | tt | schematic | met |
| Time from the slowest comparator's decision to the fall of p1d, worst cycle | at least 1 | 2.312 | 1.936 | ns | fast | schematic | met |
| lat low to the first move of the comparator inputs, the sum reset on p2d | at least 1 | 25.65 | 21.29 | ns | fast | schematic | met |
| Fall of p1 to rise of p2, at 10% of the supply | at least 20 | 31.96 | 26.76 | ns | fast | schematic | met |
| Fall of p2d to rise of p1, at 10% of the supply | at least 10 | 15.12 | 12.63 | ns | fast | schematic | met |
| Fall of p1d, the logic's strobe, to the rise of p2d, which connects the DAC units | at least 12 | 29.21 | 24.47 | ns | fast | schematic | met |
<!-- end of generated results -->

### Model figures of each mismatch sample

The model bench runs four mismatch samples at each corner. Each sample measures its own
thresholds, DAC units and Ci on one instance of the array.

<!-- generated by scripts/datasheet.py: samples -->
Generated by scripts/datasheet.py from spec/values.csv of the .ci/run of 3e5c179.

| Corner and sample | SNDR, DWA on (dB) | SNDR, DWA off (dB) | SFDR (dB) |
|---|---|---|---|
| tt sample 1 | 85.07 | 80.72 | 95.98 |
| tt sample 2 | 84.64 | 82.39 | 98.18 |
| tt sample 3 | 84.53 | 83.42 | 97.24 |
| tt sample 4 | 84.97 | 82.26 | 97.52 |
| slow sample 1 | 86.20 | 81.41 | 98.82 |
| slow sample 2 | 86.15 | 82.89 | 99.48 |
| slow sample 3 | 85.74 | 84.85 | 98.57 |
| slow sample 4 | 86.45 | 82.74 | 98.23 |
| fast sample 1 | 83.59 | 80.09 | 93.59 |
| fast sample 2 | 83.50 | 81.38 | 97.16 |
| fast sample 3 | 83.28 | 82.52 | 97.01 |
| fast sample 4 | 83.39 | 81.00 | 98.02 |
<!-- end of generated samples -->

### Open items

<!-- generated by scripts/datasheet.py: open -->
Generated by scripts/datasheet.py from signoff/pending.

| Open item | Reason |
|---|---|
| settings_comparison | the tt mean codes at dcin -0.7 and +0.7 under the old settings (gear, 1.5 ns longest step, trtol 1) and the new ones (KLU, xtrtol 7, 20 ns) differ by two counts and one count in 256 cycles on the design before the comparators' preamplifiers (0.0893 and 0.0893 against 0.3125 and 0.2009 %FS), and by one count on the design before the comparator change; bypass, now part of the new settings, moved them by one count and none; one count is 0.11 %FS, above the 0.1 %FS aim, so any tie that the two step controls resolve differently misses it; two attempts are recorded in doc/failures.md (Simulator settings moving one decision); the conversion deck now also holds its step near 50 ps through each decision (design review R8), and the two settings have not been compared again on the present design |
| run_time | missed: the .ci/run of 3e5c179 summed 334.1 core-minutes of runs against 200, its longest conversion took 20.6 minutes (883 to 1095 s of ngspice a conversion) against 12, and CI took 3226 s against 40 minutes; the conversion deck is the same as in the .ci/run of 4c3dc9a, which met all three with 480 to 530 s of ngspice a conversion, 176.9 core-minutes and 1796 s; the loop bench, which now holds the whole core in each phase, adds 5.9 core-minutes; the figures of the latest .ci/run stand in the README's run-time table |
| layout_tg | not drawn yet: the sampling transmission gates of the first integrator, which specification case 2 asks to lay out with its DAC array and simulate extracted; they are simulated from the schematic with estimated wire loads |
| layout_dac_switch | not drawn yet: the DAC unit switches of the first integrator, which specification case 2 asks to lay out with its DAC array and simulate extracted; they are simulated from the schematic with estimated wire loads |
| layout_cmfb | not drawn yet: the switched-capacitor common-mode feedback of the first integrator, which specification case 2 asks to lay out with its DAC array and simulate extracted; they are simulated from the schematic with estimated wire loads |
| layout_comparator | not drawn on this branch: issue 13 asks the comparators drawn with common-centroid inputs and a mirrored latch and simulated extracted; a first drawing on branch layout-cq moves the thresholds by about -0.19 step through its input wiring, so it is not taken; simulated from the schematic with estimated wire loads |
| layout_ladder | not drawn on this branch: issue 13 asks the res_high_po ladder drawn from one segment size with dummies and simulated extracted; a drawing on branch layout-cq passes its own configuration and is not merged yet; simulated from the schematic with estimated wire loads |
| layout_ffsum | not drawn on this branch: issue 13 asks the sum's 1 : 2 : 1 capacitors drawn from one unit in a common centroid with a dummy ring and simulated extracted; a drawing on branch layout-cf passes its own configuration and is not merged yet; simulated from the schematic with estimated wire loads |
| fault_comparator_layout | not built: issue 13's planted layout fault of the comparator comes with the comparator's drawing and configuration, which are not in yet |
<!-- end of generated open -->

## Curves

The model's output spectrum at the corner and sample with the lowest SNDR, with DWA on and off,
drawn by `scripts/datasheet.py` from the parameters that run measured:

![Model output spectrum](spectrum.png)

The model's SNDR against the input level at tt without mismatch, from the model bench's sweep of
-90 to 0 dBFS in the same run, with the peak SNDR, the dynamic range and the overload level:

![SNDR against input level](sndr_level.png)

The wake from the power-down operating point at the slow corner, from the wake bench of the same
run:

![Wake](wake.png)

The drawn core, the OTA and the common-centroid array of the 14 DAC and 14 Ci units with its ring
of dummies (`scripts/layout_png.py`):

![OTA layout](ota_layout.png)

![DAC array layout](dac_caps_layout.png)

## Next step

The next step is an on-macro CIC decimator, so that the chip takes filtered words instead of the
code stream, and a 4-bit quantizer, which halves the quantization step and eases the integrators'
swing.
