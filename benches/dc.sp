Operating point and DC gain of Rasbiq
.include ../cells/rasbiq.spice
.include ../cells/rasbiq4.spice
.include ../cells/wire_loads.spice
.include harness.spice
.include adc.spice

* SIGNAL
Vsig vsig 0 dc 1.65
Rvin vsig vin 10k

* DEVICE UNDER TEST
.if (sections == 2)
Xdut vdd 0 vin vref iref trim0 trim1 trim2 trim3 pd vout rasbiq4
Xsection_wire 0 xdut.n2a section_wire ; estimated wiring between the sections
.else
Xdut vdd 0 vin vref iref trim0 trim1 trim2 trim3 pd vout rasbiq
.endif
Xwires 0 xdut.vbt xdut.vbb xdut.n2 vout wire_loads ; estimated top-level wiring

* OFFSET PROBE
* vout - vin copied onto 1 Ohm. After tf the load's current is the operating point's offset, so the
* run needs the one operating point that tf solves.
Eoffset offset_copy 0 vout vin 1
Roffset offset_copy 0 1


.control
* A failed operating point must stop the run, not fall back to a transient one.
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

tf v(vout) Vsig
let offset = @roffset[i]
wrdata dc_tf.txt transfer_function offset
.endc
.end
