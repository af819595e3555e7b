# Cell bench on the flat extracted core

## What failed
Once the core had its layout key in rasbiq.toml, `signoff sim signoff/rasbiq.toml cell --corner tt` stopped at all three temperatures with the ngspice error "unknown subckt" on the instance of the transconductor under test, and cell_gain had no value.

## Cause
The extracted core is one flat subcircuit, so the transconductor subcircuit that the core's schematic defined no longer reaches the deck.

## Fix
benches/cell.sp includes cells/transconductor.spice itself. Its cell under test is therefore the schematic cell, loaded by the bias block and the extracted core on vbt; the cell figures are schematic figures. The same run then gave a cell gain of 1570 to 2478 at tt.
