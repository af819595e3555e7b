# Well filter column DRC

## What failed
The first drawing of the pair-well filter as a column of six PMOS segments failed the kit's DRC in `signoff run signoff/core.toml` on 2026-12-25, with three NW.e1 errors around the column's vertical n-well tie (at (96.25, 101.75), (96.9, 105.8) and (96.9, 97.75) um) and five pSD.b errors between the rows of the column (at x = 103.74 um, from y = 99.2 um up).

## Cause
An n-well tie inside ThickGateOx needs 0.62 um of n-well around it, and the drawn well gave the tie only 0.3 um on its left and 0.5 um below it. The segments are 0.3 um wide at a row pitch of 1.3 um, and each PCell's pSD reaches 0.4 um past its Activ, which left 0.2 um between neighbouring pSD shapes against the 0.31 um rule.

## Fix
The column moved 0.4 um to the right and the tie was shortened to 7.2 um, so 0.7 um of n-well surrounds it on every side while the well still keeps 1.8 um from band G1's well below. One pSD rectangle now covers the whole column. The next `signoff run signoff/core.toml` found no DRC violation.
