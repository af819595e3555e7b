# Range bench sweeps and trim search

## What failed
Two faults of the first range bench showed on 2026-12-25.

- The first cut swept vin from 1.2 to 2.1 V and back. In attempt 3 of the note Input range floor at slow, 85 C, the upward sweep at fast, -40 C stopped at its first point: the operating point at vin = 1.2 V, far below the window, failed gmin and source stepping and the run was void. The downward sweep from 2.1 V converged.
- At tt, 27 C the deck's trim search picked code 7 where an earlier trim bench run had picked code 6. That run was on a netlist with the pair wells still on the sources, so the netlists differed, but while checking it we found that the two searches did not interpolate alike. Both codes lie about 3 kHz from 200 kHz, so a near tie could split.

## Cause
A DC sweep solves its first point cold, and far outside the window the filter's loop has let go (vout near 0.3 to 0.9 V), which is the hardest operating point there is. The search interpolated the -3 dB point linearly in frequency with ngspice's meas, while the trim bench's measure interpolates in log frequency, which differ by a few hundred hertz near 200 kHz.

## Fix
Each sweep now starts at the operating point at 1.65 V, which every bench solves, and follows the input outward (1.65 to 2.2 V and 1.65 to 1.1 V in 2 mV steps), as a bridge's level drifts. The search sets the scale to log10 of the frequency before its meas, so it interpolates as the trim bench does, and the lower code still wins a tie. After the change the range deck and the trim bench both picked code 7 at tt, 27 C (203.04 kHz in the trim bench).
