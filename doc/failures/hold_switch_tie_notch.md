# Hold switch tie notch

## What failed
The first drawing of the power-down hold switches failed the kit's DRC in `signoff run signoff/core.toml` on 2026-12-25 with one M1.b error at (119.625, 6.3) um, beside the NMOS switch's substrate tie.

## Cause
The Metal1 strap from that tie to band 0's bottom tie row overlapped the tie's own Metal1 by only 0.03 um, which left a notch narrower than the Metal1 space rule.

## Fix
The strap runs on to x = 120.5 um, over the whole tie. The next `signoff run signoff/core.toml` found no DRC violation, and every later one of the day passed too.
