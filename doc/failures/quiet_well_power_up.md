# Quiet pair well slow after power-up

## What failed
The first quiet well was the long PMOS stack alone (six 0.3 by 10 um segments from vdd, gates on vbt) into the 1.5 pF. `signoff sim signoff/rasbiq.toml function --corner tt,slow,fast --schematic` of 2026-12-25, which powers the IP up with pd low, then gave a 20 kHz gain of -0.019 dB at tt against -0.003 dB for the design with the filtered well, and -42.8 dBc of THD at fast and code 15 against -66.2 dBc. The power-up bench of the datasheet (benches/powerup.sp, slow 85 C, schematic) showed the well at 1.80 V at 40 us and 2.13 V at 200 us, so it sat below the pairs' sources (about 2.4 V) for the whole measuring window.

## Cause
Near vdd the stack is in triode, where it gives the tens of MOhm that the in-band rejection needs (about 17 MOhm at slow 85 C on the schematic). Far from vdd it saturates at the small overdrive that vbt gives it, and in the run above the well rose at about 2 mV/us, some 6 nA into its 3 pF. The pairs' source junctions to the well were forward biased meanwhile, since the sources sit near 1.65 V plus the pairs' VSG, and G1's and G2's operating points moved under the signal. The conductance at zero drop and the current in saturation are tied by the overdrive, so no sizing of the same stack fixes both.

## Fix
A diode-connected minimum PMOS from vdd to the well (XMPU) lifts the well to within a threshold of vdd in microseconds and is off once the well is near vdd, so the in-band rejection is unchanged (54.3 dB worst on the schematic in both cases). In the same runs the well reached 2.48 V at 20 us, the gain at tt came to -0.013 dB and the THD at fast and code 15 to -67.6 dBc. The last threshold still settles with the stack's own time constant, so after a power-up with pd low the range floor returns after 257 us at slow, 85 C (power-up run of `make datasheet-runs`). The datasheet states it and recommends pd high during power-up, when the reset switch holds the well at vdd.
