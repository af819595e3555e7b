# Supply rejection of the fourth-order variant

## What failed
rasbiq4 holds rasbiq's project row psrr_band (at least 50 dB from 1 kHz to 200 kHz). In the sign-off run of 2026-12-26 on the drawn sections it read 39.1 to 43.1 dB at the nine points, worst at fast 85 C and always at 200 kHz, against 51.2 dB worst for rasbiq.

## Cause
An AC run of the psrr bench at tt on the schematic sections, with the inner nodes written out (scratch run, not committed), gave this rejection from vdd to each node:

| node | 10 kHz | 100 kHz | 200 kHz | 1 MHz |
|---|---|---|---|---|
| section A's n2 | 55.9 dB | 54.5 dB | 54.4 dB | 46.0 dB |
| section B's n1 | 61.8 dB | 59.6 dB | 41.2 dB | 37.3 dB |
| section B's n2 | 52.5 dB | 49.5 dB | 44.6 dB | 43.3 dB |
| vout | 52.5 dB | 50.1 dB | 44.3 dB | 44.6 dB |

Section A's output is as clean as rasbiq's n2. The ripple that section B takes in on its own n1 reaches its n2 through the section's resonance at Q 1.31, and at 200 kHz it sets vout 10 dB below section A's output.

## Fix
Not fixed. The row stays on the pending list with its figure. Section B needs less supply coupling into its n1, for example through its pair wells, before the row can hold.
