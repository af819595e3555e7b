# Capacitor ratio for a flat response

## What failed
In a core-only AC bench during design (an ideal tail current, not kept in the project), the plan's 4 and 9 units (C1/C2 of 0.44) peaked by 0.125 dB at typical, and 4 and 10 units (0.40) drooped only -0.10 dB at 100 kHz against the Butterworth -0.26 dB.

## Cause
Each cell's mirror pole near 2 MHz adds about 6.5 degrees of excess phase at 200 kHz, which raises Q above sqrt(C1/C2).

## Fix
C1 is 4 and C2 is 11 units of 0.88 pF (C1/C2 of 0.36). The core bench then gave 200.6 kHz with a 1.26 uA tail, no peaking, and -0.251 dB at 100 kHz. In the trim bench of the whole IP the gain at 100 kHz was -0.17 to -0.27 dB over the nine trim points on the schematic (first whole-circuit `signoff run`), and is -0.09 to -0.26 dB with the extracted core (`signoff run` of 2026-12-25).
