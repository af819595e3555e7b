.subckt wire_loads vss vbt vbb n2 vout

* BETWEEN THE BLOCKS
* Estimates of the top level's wiring, for runs that assemble the blocks in a bench. The
* assembled layout draws these wires itself, so cells/rasbiq.spice carries none of them.
XCP1 vbt vss cparasitic c=10f ; tail bias across the core
XCP2 vbb vss cparasitic c=5f
XCP3 n2 vss cparasitic c=5f ; core to buffer
XCP4 vout vss cparasitic c=10f ; to the pin

.ends wire_loads
.subckt section_wire vss n2a

* BETWEEN THE SECTIONS
* rasbiq4 alone: section A's output to section B's input, estimated as the core to the buffer.
XCP5 n2a vss cparasitic c=5f

.ends section_wire
