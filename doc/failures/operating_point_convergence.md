# Operating point does not converge at cold and slow corners

## What failed
The first whole-circuit run failed its operating point in the trim, dc, loop, noise and psrr benches at tt -40 C and at the slow corner. Newton, gmin stepping and source stepping all gave up, and source stepping stalled with the supply near 0.01 V. A core-only bench during design showed the same thing at 0.7 uA of tail current. With ngspice's fallback left on it then accepted a transient operating point, and n2 - vin read about -0.9 V there.

## Cause
The filter is a DC loop of four cells with a gain near 2000 each, and the stacked mirror nodes carry almost no conductance at low current. From the initial guess Newton lands on a point where the loop gain is large and the Jacobian nearly singular.

## Fix
- Every deck turns the transient fallback off (`optran 1 1 1 0 0 0`), so a failed operating point stops the run.
- `.nodeset` at 1.65 V on n1, n2 and vout fixed the first failing case but broke cases that had converged, so we dropped it.
- `rshunt=1e14` in the sign-off options puts 100 TOhm from every node to ground. All nine saved decks that we tried (dc, trim, loop, noise and psrr from the failing runs) then converged, as did every run of `signoff run`. Running the generated dc deck at tt and code 8 by hand (schematic), the offset moved by 0.05 uV against a run without it, and the gain by less than 0.0001 dB; 1e12 moved the offset by 4.8 uV.

The trim bench also checks every operating point (the operating_point row), so a half-started circuit can't pass unseen.
