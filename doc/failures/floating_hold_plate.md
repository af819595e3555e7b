# Operating point fails with the ADC switch open

## What failed
The loop bench converged with the sampling switch closed and failed with it open, at every corner. The buffer bench showed the same, and with the fallback on it returned inp at 1.2 V.

## Cause
With both devices of the transmission gate off, the 2 pF hold capacitor's top plate has no DC path at all. Its node is undefined at DC.

## Fix
The ADC load in the benches (benches/adc.spice) has 1 GOhm from the held plate to the 1.65 V reference, standing for the ADC's input leakage. Its 2 ms time constant is negligible over a 500 ns hold. Adding a 1 GOhm leak alone to the failing loop deck (tt, switch open, schematic, run by hand) made it converge, and the loop bench has converged at every corner in `signoff run` since.
