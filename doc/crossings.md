# Crossings

The sign-off corners pair slow devices with the cold, low-supply end and fast devices with the
hot, high-supply end. The crossings below take the other combinations that the specification's
ranges allow, and put the passives against the transistors. You run them with `make crossings`,
which runs the convert bench at dcin of -0.7 and +0.7 and the wake bench at sleep_us of 0 and
1000 at each crossing, through `crossings/crossings.toml`. They are not part of CI.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_hot | ss | 1.7 V | 85 C | high |
| fast_cold | ff | 1.9 V | -20 C | low |
| fast_hot_low_supply | ff | 1.7 V | 85 C | low |
| slow_passives_low | ss | 1.7 V | -20 C | low |
| fast_passives_high | ff | 1.9 V | 85 C | high |

## Results

The run below is `make crossings` on 2026-12-22, on the design of commit fdee21d (the 1/0.5
comparator pairs and the recalibrated ladder), on the schematic netlists. Each crossing met every
row that the convert and wake benches print, so none goes onto the pending list. The clock bench's
gap from the fall of p2d to the rise of p1 falls below its 10 ns least at fast_cold, and the
phases still do not overlap there. The rows hold at the sign-off corners only, and the figures
here are for the reader's judgement.

### Conversion

| Crossing | dcin | Mean level | Error (%FS) | Code mismatches | Late decisions | Peak y1 (FS) | Peak y2 (FS) | Sum range (FS) |
|---|---|---|---|---|---|---|---|---|
| slow_hot | -0.7 | -0.70312 | 0.3125 | 0 | 0 | 0.848 | 0.557 | -0.355 to 0.030 |
| slow_hot | +0.7 | +0.70201 | 0.2009 | 0 | 0 | 0.552 | 0.377 | 0.031 to 0.315 |
| fast_cold | -0.7 | -0.70312 | 0.3125 | 0 | 0 | 0.751 | 0.277 | -0.282 to -0.025 |
| fast_cold | +0.7 | +0.70089 | 0.0893 | 0 | 0 | 0.545 | 0.333 | 0.040 to 0.294 |
| fast_hot_low_supply | -0.7 | -0.70201 | 0.2009 | 0 | 2 | 0.653 | 0.359 | -0.277 to -0.042 |
| fast_hot_low_supply | +0.7 | +0.70089 | 0.0893 | 0 | 2 | 0.652 | 0.464 | 0.024 to 0.321 |
| slow_passives_low | -0.7 | -0.70201 | 0.2009 | 0 | 0 | 0.619 | 0.325 | -0.291 to -0.042 |
| slow_passives_low | +0.7 | +0.70089 | 0.0893 | 0 | 0 | 0.482 | 0.289 | 0.046 to 0.282 |
| fast_passives_high | -0.7 | -0.70201 | 0.2009 | 0 | 0 | 0.956 | 0.510 | -0.342 to 0.009 |
| fast_passives_high | +0.7 | +0.70201 | 0.2009 | 0 | 0 | 0.792 | 0.489 | -0.031 to 0.337 |

Every run had 0 unresolved decisions. The worst error is 0.3125 %FS (slow_hot and fast_cold at
dcin -0.7), against the 1 %FS of the convert row. At fast_passives_high, dcin -0.7, y1 peaks at
0.96 of full scale, the largest swing of any run.

### Wake

| Crossing | sleep_us | Bias settling (us) | cm1 settling (us) | cm1 final (V) | cm2 settling (us) | cm2 final (V) |
|---|---|---|---|---|---|---|
| slow_hot | 0 | 0.209 | 1.154 | 0.9035 | 0 | 0.9005 |
| slow_hot | 1000 | 0.209 | 1.154 | 0.9037 | 0 | 0.9006 |
| fast_cold | 0 | 0.156 | 0 | 0.8995 | 0 | 0.8977 |
| fast_cold | 1000 | 0.158 | 0 | 0.8995 | 0 | 0.8977 |
| fast_hot_low_supply | 0 | 0.184 | 1.153 | 0.9051 | 0 | 0.9017 |
| fast_hot_low_supply | 1000 | 0.185 | 1.154 | 0.9051 | 0 | 0.9017 |
| slow_passives_low | 0 | 0.174 | 0 | 0.8937 | 5.060 | 0.8945 |
| slow_passives_low | 1000 | 0.174 | 0 | 0.8957 | 5.060 | 0.8946 |
| fast_passives_high | 0 | 0.162 | 0 | 0.9010 | 0 | 0.8990 |
| fast_passives_high | 1000 | 0.161 | 0 | 0.9010 | 0 | 0.8991 |

Every settling time is within the 10 us of the wake rows, the longest being cm2 at
slow_passives_low, 5.06 us. The final common modes lie 6.3 mV below VCM (cm1 at slow_passives_low,
sleep_us of 0) to 5.1 mV above it (cm1 at fast_hot_low_supply).
