# Buffer gain margin with the switch open

## What failed
The loop bench of the first whole circuit gave the buffer 11.2 dB of gain margin at slow with the ADC switch open (17.9 dB at fast), while the phase margin was 57.9 degrees at fast with the switch closed. Above the unity-gain point the loop gain flattened near -5 to -10 dB from 5 to 100 MHz instead of falling, and the phase crossed -180 degrees in that flat region.

## Cause
The nulling resistor was twice 1/gm of the second-stage device (about 34 kOhm). Once Cc is a short, the first stage drives its output current through Rz into the output node, and the second stage takes away only the part that 1/gm6 carries, so the loop gain settles near gm1 (Rz - 1/gm6) instead of rolling off. The left-half-plane zero that Rz above 1/gm6 places bought phase margin, which is why the first cut chose it.

## Fix
Rz is 1.5 times 1/gm6 (two rppd of 1 um by 48 um, about 25 kOhm), which halves the flat level, and Cc grows from 1.0 pF to 1.33 pF (30 um by 30 um) to win back the phase that the smaller zero gave up. In `signoff sim signoff/rasbiq.toml loop` at each corner (extracted core, schematic bias and buffer) we read:

| corner | switch | phase margin before, after | gain margin before, after |
|---|---|---|---|
| slow | open | 105.2, 96.5 deg | 11.2, 15.8 dB |
| fast | closed | 57.9, 59.0 deg | 31.3, 35.4 dB |
| tt | open | 94.4, 88.2 deg | 14.5, 19.7 dB |
| tt | closed | 64.8, 64.7 deg | 28.0, 30.8 dB |

We tried Rz at 1.5 and 1.66 times 1/gm6 with Cc of 28, 30 and 32 um square at slow and fast. Cc of 28 um left 55.2 degrees at fast; 32 um cost bandwidth for little. The "before" column is the schematic core.
