# Section ratios in whole units

## What failed
rasbiq4's project row shape_150k holds the gain at 150 kHz against DC within 0.35 dB of the fourth-order Butterworth's -0.41 dB at the nine points. In the sign-off run of 2026-12-26 on the drawn sections it read -0.640 dB at slow -40 C and +0.044 dB at fast 85 C, so the fast hot point missed the top of the window (-0.06 dB) by 0.10 dB. The model row model_shape missed with it at fast (-0.027 dB), because the model follows the transistors.

## Cause
The two sections' ratios come in whole units of the core's 0.88 pF capacitor. We chose them on the schematic at tt by a trim search of each candidate (scratch runs, not committed):

| section A (C1 + C2) | section B (C1 + C2) | gain at 150 kHz, tt | trim code, tt |
|---|---|---|---|
| 3 + 14 | 7 + 7 | -0.573 dB | 6 |
| 3 + 15 | 7 + 7 | -0.896 dB | 7 |
| 3 + 14 | 8 + 7 | -0.062 dB | 6 |
| 3 + 13 | 7 + 7 | -0.260 dB | 5 |
| 3 + 14 | 7 + 6 | -0.492 dB | 4 |

The neighbours of 3 + 14 and 7 + 7 move the shape by 0.3 dB or more, or move f0 so far that the trim would need codes outside 1 to 14. At tt 27 C and at slow and fast at -40 and 85 C, 3 + 14 and 7 + 7 gave -0.68 to -0.22 dB on the schematic, and 8 + 7 in section B gave -0.18 to +0.31 dB. The extraction then moved every point up by 0.04 to 0.26 dB. The spread over the corners (0.68 dB extracted) comes from the mirror pole, whose excess phase raises Q most at fast 85 C, and from the trim step, which leaves the corner between 194 and 202 kHz. It fills the 0.70 dB window, so no choice of whole units centres it with margin.

## Fix
Not fixed. The row stays on the pending list with its figure. The ways out are a smaller unit for the sections, which the floorplan and matching rules of the core do not have, or a transconductor whose mirror pole moves Q less, which rasbiq shares.
