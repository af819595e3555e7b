# Buffer offset sigma over budget

## What failed
With the plan's sizes the buffer alone gave 1.98 mV of offset sigma over 30 mismatch samples, against its 1.5 mV budget. That figure and the 1.21 mV below come from the buffer's own block bench during design (tt mismatch models, seed 7), which is not kept in the project.

## Cause
The kit's mismatch model gives the hv nmos about 7 mV um of threshold mismatch (4.5 for the pmos), more than the plan assumed, so the nmos mirror dominated.

## Fix
The input pair is wider (W/L of 8, 128 um2 each) so that its gm is twice the mirror's, and the mirror has a lower W/L (3 um by 7 um). The buffer alone then gave 1.21 mV over the same 30 samples, and the whole IP gave 1.41 mV on the schematic (dc bench of the first whole-circuit `signoff run`, 30 samples at tt). With the core drawn and extracted, the `signoff run` of 2026-12-25 gives 2.06 mV (Design review, R5).
