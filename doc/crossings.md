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

No run of `make crossings` is recorded for the current design yet. The item stays open as
`corner_crossings` in `signoff/pending` until one is.
