# DC gain under mismatch

## What failed
The DC gain of the filter is gm1/gm2 of the input and feedback cells. Over the 30 mismatch samples of the dc bench at tt its sigma was 0.10 dB at 27 C and 0.115 dB at -40 and 85 C, with a worst sample of +0.31 dB against the 0.5 dB limit.

## Cause
Each cell's tail was one pmos of 4 um by 2 um (8 um2). Near weak inversion gm follows the tail current, so the tails' current mismatch went almost wholly into gm1/gm2.

## Fix
Each tail is two pmos of 6 um by 6 um in parallel (72 um2 a tail at the same W/L of 2, so the headroom is unchanged), and the four tails sit in one common-centroid array in their own n-well. The 30 samples at tt 27 C (`signoff sim signoff/rasbiq.toml dc --corner tt`, schematic core) gave a sigma of 0.066 dB with two 4 um by 4 um halves a tail and 0.051 dB with two 6 um by 6 um halves. The row dc_gain_samples now holds every sample inside the 0.5 dB. With the drawn tail array and the extracted core, the `signoff run` of 2026-12-25 gives a sigma of 0.044 to 0.053 dB over -40, 27 and 85 C and a worst sample of +0.119 dB.
