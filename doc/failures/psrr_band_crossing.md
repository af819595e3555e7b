# In-band rejection at a crossing

## What failed
`make crossings` of 2026-12-25 on the design with the quiet pair well (extracted core, bias and buffer schematic) gave psrr_band = 49.94 dB at 85 C for slow transistors with fast passives (ss, 3.0 V, bcs), against the project's 50 dB. Every other crossing point met it, with 50.40 dB at fast transistors and 3.0 V the next lowest. The worst point lies at 200 kHz, the top of the band, at every point. The same deck on the schematic core gives 53.76 dB there.

## What we found
In a copy of the psrr deck that also saved the inner nodes, n1 carried the supply at -41 dB at 200 kHz and n2 at -50 dB, and the buffer added under 1 dB, so the ripple enters in the core. The quiet well followed vdd at -32.5 dB at 100 kHz and flattened at -36.4 dB from 200 kHz up, so some 1.5% of the supply reaches it through capacitance (the long PMOS's gates sit on vbt, which follows vdd).

## Attempts
Both were scratch runs of `signoff sim crossings/crossings.toml psrr --corner slow_fast_passives --at temp=85` on the extracted core, with one element added to a copy of the netlists.

| attempt | change | psrr_band |
|---|---|---|
| 1 | 0.6 pF cap_cmim from vbt to vdd in the top level | 49.98 dB (1 MHz rose from 44.8 to 46.4 dB) |
| 2 | the well held by 1 nF to ground, a quiet well | 48.00 dB |

Attempt 2 shows that the well's residual ripple partly cancels the main path at 200 kHz, so a quieter well would not mend the row. A capacitor from vbt to vss instead of vdd dropped it to 32.8 dB, which rules out a vbt that follows vdd too loosely. The main path is not found yet. The three locked corners met the row with 50.78 dB at worst on that design.

## Fix
No change to the core mended it. With the bias and the buffer drawn and extracted, `make crossings` of 2026-12-26 gives 50.36 dB at the same point, and the locked corners 51.24 dB at worst, so the row is met at every point that was run. The margin is 0.36 dB, and the path that sets the band's worst point is still not named; the drawn blocks' own wiring moved it by about half a decibel at every point.
