# Input range floor at slow, 85 C

## What failed
The range bench (DC sweeps outward from vin = 1.65 V at the code that the deck's own trim search picks) gave a window of 1.602 to 1.716 V at slow, 85 C and code 14 on the schematic core with the pair wells on each cell's source, and 1.553 V for the floor at tt, 85 C. The project rows ask for a floor of at most 1.55 V and a ceiling of at least 1.75 V at every corner and temperature.

## Cause
At the floor, G2's diode-side pair device (gate n2) carries about 73% of its tail, so its mirror's diode node VK rises with that current. In a debug run of the range deck at slow, 85 C, code 14 (schematic core, wells on vdd) VK went from 2.062 V at vin = 1.65 V to 2.374 V at 1.55 V, while the device's source rose only from 2.613 to 2.574 V. Its source-drain voltage fell to 0.1995 V against a saturation voltage of 0.197 V. The mirror runs at about 1 V of overdrive so that its own mismatch stays small, and the specification pins VK at 1.65 V at typical, so VK's rise at the slow, hot corner is fixed by the current that the trim needs there.

## Attempts
We made three attempts, all on the schematic core, read with `signoff sim signoff/rasbiq.toml range`.

| attempt | change | slow 85 C window | what else moved |
|---|---|---|---|
| 1 | pair wells at vdd (body effect, VSG up by about 0.1 V) | 1.550 to 1.777 V | supply rejection at 1 MHz fell to 26 dB (note Pair wells on vdd carried the supply); the wells now sit on a filtered supply instead |
| 2 | pair W/L lowered to 2 and 1.5 (W of 20 and 15 um at L of 10 um), wells at vdd, trim unit unchanged | 1.547 to 1.782 V and 1.536 to 1.799 V at code 15 | code 15 reached only 176 and 156 kHz there, so the trim unit would have to grow |
| 3 | W/L of 2 with the trim unit 1.23 times larger and mirror segments of 0.615 um (VK at code 7 and tt +17.5 mV) | 1.533 to 1.803 V at code 14 | the f0 range fell to 1.95:1; code 15 gave only 203 kHz at slow 85 C and code 0 gave 183 kHz at fast -40 C, so neither end had a code to spare for the extraction, and the pairs lost a third of their area |

Attempts 2 and 3 bought up to 17 mV of floor for the trim range and the offset sigma, which the locked corner-frequency and offset-sigma rows need more, so both were dropped.

## Fix
Attempt 1 is the design, with the wells on the filtered supply. Drawn, it gave 1.550 V at slow, 85 C (1.55001 V, 10 uV outside the row) and the well's gate capacitance raised Q, which took the model's own gain at 100 kHz to +0.057 dB at fast. C2 then took the array's sixteenth unit (the former dummy), which brought Q back near the Butterworth value, and the trim unit and the mirror segments grew by 13% and 14% to put the corner and VK back where they were. In `signoff run signoff/rasbiq.toml` of 2026-12-25 on the extracted core the window at slow, 85 C is 1.547 to 1.782 V, and every point meets both rows.
