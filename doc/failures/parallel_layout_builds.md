# Two layout builds at once

## What failed
With two planted faults that redraw the core (split_capacitor_array and swapped_capacitor_nodes), .ci/run on a clean clone at 93b8090 ended SIGNOFF FAIL on 2026-12-25. The build of swapped_capacitor_nodes stopped in the kit's PCell library with "FileNotFoundError: /tmp/via_stack_code_pre.py", and signoff counts a failed build as no catch. The first CI run of the same change, at 0e11325, had passed.

## Cause
The kit's PCell library writes each preprocessed PCell module to a file of fixed name in the temporary folder, loads it and deletes it. signoff builds the faults of a run at the same time, so two `make -B layout` runs shared that file and one deleted it under the other. We ran the old command three times as two builds at once and did not catch the race again, because its window is short.

## Fix
The layout rule of the Makefile gives each klayout run its own temporary folder (TMPDIR from mktemp), which the kit's library follows. Three pairs of builds at once then all passed, and the next .ci/run on a clean clone was green.
