# vbb copy fingers off the kit's grid

## What failed
The first draw of the bias block gave XMB (the vbb copy of the input mirror) fingers of 0.955 um where the schematic asks for 11.5 um over 12 fingers, 0.9583 um. The kit's PCell rounds a finger to its 5 nm grid, so the drawn device was 0.3% narrower than the schematic, and LVS compares the total width.

## Cause
11.5/12 is not a multiple of 5 nm. Keeping 11.5 um exactly on 10 fingers (1.15 um each) was tried in a scratch ngspice run at tt, 27 C with XMB mirroring a 1 uA diode. It gave 2.3% more current than the 12-finger device, because the model's narrow-width terms follow the finger width, not the total.

## Fix
XMB is 11.52 um on 12 fingers (0.96 um each) in the schematic and the layout. In the same scratch run this gives 0.2% more current than the original 11.5 um, well inside the 4% by which the copy is sized short for the buffer's larger drain voltage.
