# Common-mode deck after the tail port

## What failed
The first `make datasheet-runs` after the transconductor gained its tail port stopped in the common-mode bench at all nine points, with ngspice's error that v(xcell.tail) is invalid.

## Cause
The deck probed the cell's tail as an inner node. Once tail is a port, the node takes the name of the net that the instance connects to it.

## Fix
The instance connects the port to a net cell_tail, and the deck reads v(cell_tail). The common-mode tables of the next run equal those of the run before the well change.
