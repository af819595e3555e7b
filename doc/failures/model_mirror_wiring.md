# Model corner low on the schematic cell

## What failed
The first cut of the model bench took the mirror's pole-zero pair from the schematic transconductor alone, as the cell bench does. We ran its decks by hand at tt, 27 C, code 6 on 2026-12-25 and solved the linear node equations with numpy, using the measured node capacitances and the cell's measured complex transconductance. The corner came out 2.2% below the transistors' 197.4 kHz. A single pole-zero pair fitted to the cell's phase below the corner then put it 1.3 to 1.8% lower still. Both errors have the same sign, so the model missed its 1% aim and stood close to the 3% limit.

## Cause
The extracted core has 148 fF of drawn wiring on each cell's own nets, 41 fF of it on the mirror node. The schematic cell has none, so its mirror pole sat about 20% higher and its excess phase near the corner was lower. Near Q = 0.7 the -3 dB point follows that phase closely. The cell's transconductance also droops less with frequency than one pole-zero pair with its zero at twice the pole, so a pair fitted to the phase alone takes too much gain away at the corner.

## Fix
- The one-cell run now carries the drawn wiring of G3, read from the extracted netlist and renamed onto the cell, and is driven at inn as G3 is in the loop. In the same hand run its transconductance then matched G3's own (n1 to n2 with both nodes held) within 1% up to 400 kHz.
- gm and the pole are chosen so that gm (1 + s/2p)/(1 + s/p) equals the cell's complex transconductance at 200 kHz, the filter's corner. gm is then 1.4 to 2.0% above the cell's DC gm, and the bench prints both.
- With both changes, `signoff sim signoff/rasbiq.toml model` put the model within +0.22 to +0.33% of the transistors at the three corners.
