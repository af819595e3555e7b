# Datasheet runs on the drawn blocks

## What failed
The first `make datasheet-runs` with all three blocks extracted failed three times.
- The common-mode run stopped at every point with "no such device or model name n.xbuffer.xm1.nsg13_hv_pmos".
- The make loop stopped at the THD sweep at slow, 85 C, because 200 mVpp gives -29.3 dBc and the sim ended with an unmet thd row.
- The tables refused the vref and supply-rejection sweeps with "two runs at" one point.

## Cause
- The common-mode deck probes the buffer's devices by name, and the extracted buffer renumbers them, as the extracted core already did.
- The loop treated any non-zero exit of `signoff sim` as a failed run, but a sweep past the rated amplitude or vref is meant to miss rows.
- Rows with their own temperatures and rows at the corner's temperature both ran, so each corner's own temperature was simulated twice under two folder names.

## Fix
- The common-mode run takes the schematic blocks (`--schematic`). At DC the extraction adds only capacitance, and the datasheet says which blocks the run used.
- The loop goes on past an unmet row. A run that failed leaves no figures, so the tables stop on it.
- The vref and supply-rejection sweeps give the temperature with `--at temp`, so each point runs once. The power-down table keeps the runs with the input at the floor apart from the others by their input_level parameter.
