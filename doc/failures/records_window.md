# Records floor after the quiet well

## What failed
The first `make records-transistors` of 2026-12-25 on the design with the quiet pair well stopped in the frequency sweep. At 1, 2 and 5 kHz scripts/records.py found no harmonic above the floor of the record. In a rerun of the 1 kHz record with pd held high until 20 us (scratch run, extracted core) the floor stood at -92 dBc and the second harmonic at -83.5 dBc, 1.3 dB short of the 10 dB that the measure asks. The run also used code 6, which typical trimmed to before the trim unit grew, while the model bench's parameter set was for code 7.

## Cause
The window opened at 60 us. After the wake-up, and more so after a power-up with pd low, the quiet well settles with the stack's time constant for some 0.3 ms. The microvolt drift that this leaves on vout is not periodic in the window, so it spreads over the bins between harmonics. The code was a constant in scripts/records.py that no earlier change had updated.

## Fix
Both record decks now hold pd high through the ramp and release it at 20 us, as the datasheet recommends, and the THD window and the step open at 400 us, in the decks and in model/records.sv alike. The same 1 kHz record then gave a floor of -139.5 dBc and -79.7 dBc of THD. The records run at code 7. The rerun of the whole target took 12 min 32 s, and the note Records of the filter gives its figures.
