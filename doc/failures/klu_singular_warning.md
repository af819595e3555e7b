# KLU solver and the command benches

## What failed
With all three blocks extracted, `signoff run signoff/rasbiq.toml` took 13 min 35 s against 11 min 48 s with the bias and buffer as schematic, because the extraction gives every finger its own device (291 MOS devices against 191). We tried ngspice's KLU solver (`klu` in the configurations' options), which ran the function bench at tt 11% faster with the same figures to four digits. The datasheet's offset_groups run then failed in 3 of its 30 samples.

## Cause
With KLU, ngspice printed "singular matrix" warnings (check node xdut.xcore.xgq_sink3) while it iterated towards some operating points, and then converged. Our command benches (benches/model.py, scripts/datasheet.py) fail a run on any such line, because a run that reports a singular matrix is not to be trusted without a look.

## Fix
The configurations keep ngspice's default solver. The sign-off run's time was instead cut by the cell bench, which no longer simulates the whole core as a DC load on vbt, and by planted faults that redraw only the core.
