# Pair wells on vdd carried the supply

## What failed
To widen the DC input range, the input pairs' n-wells moved from each cell's source to vdd, in the schematic and in layout/core.py. `signoff sim signoff/rasbiq.toml psrr --corner tt,slow,fast` on the extracted core on 2026-12-25 then gave 24.1, 24.9 and 23.2 dB of supply rejection at 1 MHz, against the project's 40 dB, and 70.6 dB at 1 kHz instead of 96 dB. The same bench on the schematic core at tt gave 26.1 dB. A debug run of its deck showed n2 carrying the supply at -71 dB at 1 kHz, rising 20 dB a decade to -28 dB above 300 kHz, and the buffer passing it on.

## Cause
Each pair device has 300 um2 of gate. Its gate and channel capacitance to the bulk followed the source while the well sat there, and it moved to vdd with the well. G2's diode-side gate is n2 and every output drain is n1 or n2, so the supply reached both integrating nodes through a capacitive divider.

## Fix
The wells sit on a core net `well` that a low-pass feeds from vdd: about 1 MOhm of rppd (16 segments of 120 um at 0.5 um) and a 1.5 pF cap_cmim to vss, a corner near 60 kHz with the wells' own capacitance. At DC the well is at vdd, so the body effect and the wider input range stay. On the schematic core the rejection at 1 MHz came back to 48.2, 48.4 and 48.3 dB at tt, slow and fast, with 71 to 72 dB at 1 kHz, and the range at slow, 85 C stayed at 1.550 to 1.777 V. The figures on the drawn filter are in the design review table (F8 and F10).
