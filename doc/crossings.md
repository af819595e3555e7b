# Crossings of the ranges

The three locked corners pair slow transistors with low supply and slow passives, and fast with high and fast. We ran each block's shortest bench once more at the crossings they leave out, on the extracted core with the schematic bias and buffer. Every row that these benches carry was met at every point, so no block needed a change and no crossing is left in the pending list.

## The run

```
make crossings
```

It runs `signoff sim crossings/crossings.toml BENCH --corner ...` for the cell, trim, dc and loop benches at five points, and writes build/crossings.log. crossings/crossings.toml includes signoff/rasbiq.toml and adds the two corners of passives against transistors. Each bench keeps its own temperatures (-40, 27 and 85 C for cell and trim), so every point below is run cold, room and hot.

| point | process | supply | resistors, capacitors | flag |
|---|---|---|---|---|
| slow | ss | 3.0 V | wcs | `--corner slow` |
| slow high supply | ss | 3.6 V | wcs | `--corner slow --at vdd=3.6` |
| fast low supply | ff | 3.0 V | bcs | `--corner fast --at vdd=3.0` |
| slow_fast_passives | ss | 3.0 V | bcs | `--corner slow_fast_passives` |
| fast_slow_passives | ff | 3.6 V | wcs | `--corner fast_slow_passives` |

The run of 2026-12-25 took 5 min 15 s and ended without an error.

## Results

Worst figure of each row at each point, as the run printed it.

| row | limit | slow | slow 3.6 V | fast 3.0 V | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|---|---|
| cell_gain | at least 650 | 1570 | 1552 | 1569 | 1570 | 1556 |
| corner_frequency_margin | 193.8 to 205.9 kHz | 196.31 | 198.22 | 195.62 | 204.54 | 196.52 |
| trim_code_inside | codes 1 to 14 | 5 to 13 | 5 to 13 | 1 to 6 | 2 to 7 | 4 to 12 |
| butterworth_shape | -0.56 to 0.04 dB | -0.259 to -0.228 | -0.248 to -0.218 | -0.123 to -0.102 | -0.131 to -0.106 | -0.242 to -0.194 |
| peaking | at most 0.2 dB | 0.0004 | 0.0004 | 0.033 | 0.024 | 0.004 |
| offset | within 2 mV | -0.494 | -0.514 | 0.173 | -0.157 | -0.220 |
| operating_point | at most 50 mV | 0.64 | 0.67 | 0.36 | 0.64 | 0.38 |
| dc_gain | within 0.5 dB | -0.003 | -0.003 | -0.005 | -0.003 | -0.005 |
| offset_sigma, 30 samples | at most 3 mV | 1.95 | 1.95 | 2.14 | 1.95 | 2.14 |
| dc_gain_samples | within 0.5 dB | 0.117 | 0.117 | 0.122 | 0.117 | 0.121 |
| dc_gain_sigma | at most 0.06 dB | 0.052 | 0.052 | 0.054 | 0.052 | 0.054 |
| phase_margin | at least 55 deg | 71.4 | 71.2 | 59.1 | 63.5 | 65.9 |
| gain_margin | at least 10 dB | 15.8 | 15.6 | 24.6 | 19.2 | 19.9 |

We note three things.

- The fast transistors at 3.0 V are the low end of the trim range: code 1 at -40 C gives 198.85 kHz and code 0 gives 182.89 kHz, as at the fast corner. The phase margin with the switch closed, 59.1 degrees, is within a tenth of a degree of the fast corner at 3.6 V.
- Slow transistors with fast passives sit highest in frequency, 204.54 kHz at code 2 (-40 C), with 1.4 kHz left below the 205.9 kHz of the margin row. Their Q is a little higher than the slow corner's (gain at 100 kHz of -0.11 dB against -0.26 dB), still inside the Butterworth row.
- The cell and dc figures do not depend on the passives, so slow_fast_passives repeats the slow corner there exactly. At the mirror's top code, VK - 1.65 V reaches +456 mV at slow, 3.6 V and 85 C (cell bench), the highest of all points; the datasheet's common-mode table must take it from there.

## Printed rows

The row lines of build/crossings.log, in the order they were printed.

```
cell slow:                    cell_gain 1570.27 V/V at temp=85; 1570.3 to 2515.9
cell slow vdd=3.6:            cell_gain 1551.84 V/V at temp=85; 1551.8 to 2502.4
cell fast vdd=3.0:            cell_gain 1568.92 V/V at temp=85; 1568.9 to 2441.3
cell slow_fast_passives:      cell_gain 1570.27 V/V at temp=85; 1570.3 to 2515.9
cell fast_slow_passives:      cell_gain 1556.19 V/V at temp=85; 1556.2 to 2429.6
trim slow:                    corner_frequency 196.31 kHz at temp=-40 (196.31 to 198.83), codes 5 to 13
trim slow vdd=3.6:            corner_frequency 198.216 kHz at temp=-40 (198.22 to 200.63), codes 5 to 13
trim fast vdd=3.0:            corner_frequency 195.618 kHz at temp=85 (195.62 to 202), codes 1 to 6
trim slow_fast_passives:      corner_frequency 204.542 kHz at temp=-40 (196.87 to 204.54), codes 2 to 7
trim fast_slow_passives:      corner_frequency 196.524 kHz at temp=-40 (196.52 to 202.86), codes 4 to 12
dc slow:                      offset_sigma 1.947589 mV, dc_gain_sigma 0.05219675 dB
dc slow vdd=3.6:              offset_sigma 1.948957 mV, dc_gain_sigma 0.05194436 dB
dc fast vdd=3.0:              offset_sigma 2.143177 mV, dc_gain_sigma 0.05442437 dB
dc slow_fast_passives:        offset_sigma 1.947589 mV, dc_gain_sigma 0.05219675 dB
dc fast_slow_passives:        offset_sigma 2.144018 mV, dc_gain_sigma 0.0541534 dB
loop slow:                    phase_margin 71.3647 deg, gain_margin 15.7617 dB
loop slow vdd=3.6:            phase_margin 71.1786 deg, gain_margin 15.5526 dB
loop fast vdd=3.0:            phase_margin 59.1149 deg, gain_margin 24.5734 dB
loop slow_fast_passives:      phase_margin 63.4582 deg, gain_margin 19.2491 dB
loop fast_slow_passives:      phase_margin 65.8753 deg, gain_margin 19.8694 dB
```

The lines above are shortened from signoff's "row ..., met on the schematic: ..." lines. That label reads "schematic" because the bias and buffer are; the core in every one of these runs is the extracted one.
