# Buffer supply rejection and offset share

## What failed
The buffer gave 1.34 mV of offset sigma on the schematic (1.48 mV with the core extracted) and passed the supply at 1 MHz with 40.0 dB of rejection at tt. The first cuts on the way to the present buffer missed in four ways. Every figure here comes from `signoff sim` runs of the loop, psrr and offset_groups benches on the schematic core (core, bias and buffer all schematic).

- A 2 pF cap_cmim straight from vbb to vdd gave only 42.7 dB at 1 MHz at tt.
- A degenerated mirror of twice the area (32 um by 1.3 um, four fingers) cut the phase margin to 55.9 degrees at fast with the switch closed.
- Degeneration alone lowered the gain margin at slow with the switch open from 15.8 to 13.0 to 13.2 dB, and the larger input pair then took it to 12.7 dB.
- The bias filter's rppd with its body on vss left 42.1 dB at tt, against 46.1 dB with the body on vdd.

## Cause
Above a few hundred kHz the long vbb line no longer follows vdd (-33 dB at 1 MHz), because the bias block's own capacitance to ground holds it, and the ten load units then carry the supply into vout. A capacitor to vdd on that same line fights the ground capacitance and cannot win by much. The larger mirror brings its pole down beside the unity-gain frequency, as design review R14 predicted. We did not confirm by a separate run why degeneration costs gain margin. The resistor's body capacitance to the substrate returns part of the filter node to ground.

## Fix
- The buffer's tail and load gates hang on a node of their own (vbbf), fed through about 200 kOhm of rppd and held to vdd by a 4 pF cap_cmim, so they follow vdd at high frequency. The resistor's body is on vdd, so its drawing needs an n-well on vdd under it.
- The mirror is degenerated instead of enlarged: each side has its own 110 kOhm rppd source resistor, which divides its current mismatch by about 5 while the gate stays at 21 um2 (16 um by 1.3 um, near weak inversion).
- The input pair is 64 um by 4 um a side (8 fingers), so its gm of about 30 uS shrinks both its own share and the mirror's.
- Cc is 1.94 pF (36 um square) and Rz 2 x 45 um of rppd (about 23 kOhm), which brings the gain margin back to 13.8 dB at a phase margin of 60.6 degrees.

On the schematic the buffer's share fell to 0.665 mV and the rejection at 1 MHz rose to 46.1 to 46.4 dB. The figures with the core extracted are in the design review table (R14 and F10).
