# Crossings of the ranges

The three locked corners pair slow transistors with low supply and slow passives, and fast with high and fast. We ran each block's shortest bench once more at the crossings they leave out, on the design with the quiet pair well and all three blocks drawn and extracted. Every row that these benches carry was met at every point. The closest is psrr_band for slow transistors with fast passives at 85 C, 50.36 dB against 50 dB. On the earlier run with the bias and buffer schematic it was 49.94 dB (note In-band rejection at a crossing).

## The run

```
make crossings
```

It runs `signoff sim crossings/crossings.toml BENCH --corner ...` for the cell, trim, dc, loop, range and psrr benches at five points, and writes build/crossings.log. crossings/crossings.toml includes signoff/rasbiq.toml and adds the two corners of passives against transistors. Each bench keeps its own temperatures (-40, 27 and 85 C for cell, trim, range and psrr, and 85 C with 60 pA drawn from the quiet well for the leakage rows), so every point below is run cold, room and hot.

| point | process | supply | resistors, capacitors | flag |
|---|---|---|---|---|
| slow | ss | 3.0 V | wcs | `--corner slow` |
| slow high supply | ss | 3.6 V | wcs | `--corner slow --at vdd=3.6` |
| fast low supply | ff | 3.0 V | bcs | `--corner fast --at vdd=3.0` |
| slow_fast_passives | ss | 3.0 V | bcs | `--corner slow_fast_passives` |
| fast_slow_passives | ff | 3.6 V | wcs | `--corner fast_slow_passives` |

The run of 2026-12-26 took 19 min 39 s on 8 cores with nothing else running, and every sim ended without an unmet row (the stretch row psrr_band_aim aside, which is printed and gates nothing). The target runs every point and fails at the end.

## Results

Worst figure of each row at each point, as the run printed it.

| row | limit | slow | slow 3.6 V | fast 3.0 V | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|---|---|
| cell_gain | at least 650 | 1739 | 1841 | 1810 | 1739 | 1939 |
| corner_frequency_margin | 193.8 to 205.9 kHz | 200.17 to 201.24 | 197.99 to 201.67 | 195.05 to 203.95 | 200.06 to 203.34 | 199.82 to 203.21 |
| trim_code_inside | codes 1 to 14 | 6 to 14 | 6 to 13 | 1 to 7 | 2 to 8 | 5 to 12 |
| butterworth_shape | -0.56 to 0.04 dB | -0.421 to -0.378 | -0.432 to -0.392 | -0.354 to -0.259 | -0.340 to -0.280 | -0.426 to -0.365 |
| peaking | at most 0.2 dB | 0 | 0 | 0 | 0 | 0 |
| offset | within 2 mV | -0.443 | -0.359 | 0.167 | 0.085 | -0.172 |
| operating_point | at most 50 mV | 0.50 | 0.45 | 0.33 | 0.40 | 0.28 |
| dc_gain | within 0.5 dB | -0.003 | -0.003 | -0.005 | -0.003 | -0.005 |
| offset_sigma, 30 samples | at most 3 mV | 1.20 | 1.21 | 1.31 | 1.20 | 1.32 |
| dc_gain_samples | within 0.5 dB | 0.130 | 0.129 | 0.135 | 0.130 | 0.134 |
| dc_gain_sigma | at most 0.06 dB | 0.045 | 0.045 | 0.047 | 0.045 | 0.047 |
| phase_margin | at least 55 deg | 71.7 | 71.6 | 59.3 | 63.1 | 66.5 |
| gain_margin | at least 10 dB | 14.7 | 14.5 | 22.7 | 17.9 | 18.8 |
| range_low | at most 1.55 V | 1.547 | 1.484 | 1.455 | 1.450 | 1.414 |
| range_high | at least 1.75 V | 1.781 | 1.837 | 1.856 | 1.848 | 1.856 |
| well_sag, 60 pA | at most 10 mV | 1.47 | 1.73 | 1.81 | 1.78 | 1.85 |
| range_low_leak | at most 1.55 V | 1.547 | 1.484 | 1.320 | 1.450 | 1.412 |
| range_high_leak | at least 1.75 V | 1.781 | 1.837 | 1.877 | 1.868 | 1.865 |
| psrr_band | at least 50 dB | 51.54 | 52.03 | 50.86 | 50.36 | 52.39 |
| psrr_1mhz | at least 40 dB | 45.2 | 45.3 | 45.5 | 43.1 | 47.6 |

We note four things.

- The slow corner at 3.0 V, 85 C is still the tightest point of the range, with 3 mV of margin at the floor. A higher supply (slow, 3.6 V) picks code 13 there and widens the window to 1.484 to 1.837 V.
- The fast transistors at 3.0 V are the low end of the trim range, code 1 at -40 C at 195.05 kHz, 1.2 kHz inside the margin row.
- In-band rejection is lowest at 85 C at every point, and slow transistors with fast passives give 50.36 dB, 0.36 dB inside the row. What sets the band's worst point is not named yet (note In-band rejection at a crossing).
- The cell and dc figures do not depend on the passives, so slow_fast_passives repeats the slow corner there.

The figures are shortened from signoff's "row ..., met: ..." lines in build/crossings.log, where every block is the extracted one. build/ is not kept.
