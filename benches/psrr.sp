Supply rejection of Rasbiq
.include ../cells/rasbiq.spice
.include ../cells/rasbiq4.spice
.include ../cells/wire_loads.spice
.include harness.spice
.include adc.spice
.param supply_ac=1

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


.control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

ac dec 40 10 10meg
wrdata psrr.txt v(vout) v(vsupply)
.endc
.end
