# Trim bench operating point at 0 C

## What failed
For the datasheet's curve of f0 against temperature, `signoff sim` of the trim bench at tt and 0 C on 2026-12-25 failed its operating point at 14 of the 16 codes, and at 1 C at 3 codes. Gmin stepping and source stepping both stalled, and the bench voided the run, as it must. The same deck converged at -20, -10, -1, 5, 10 and 15 C and at all nine sign-off points.

## Cause
The same near-singular loop as in the note Operating point does not converge at cold and slow corners. The circuit itself starts there: the function bench at tt and 0 C, from the supply ramp, gave a start-up figure of -0.0013 mV at code 7 and -6.7 mV at code 0, both inside the 10 mV limit.

## Fix
The temperature runs of the datasheet use benches/drift.sp, the trim deck with a .nodeset of n1, n2 and vout at 1.65 V. It converged at every code of the eight runs in which it is used, and at -40, 27, 55 and 85 C it picks the same codes and corners as the trim bench. The trim bench itself keeps no nodeset, because the nodeset broke other cases in the first circuit. A trim search at a temperature outside the nine points should be checked for this.
