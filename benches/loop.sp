Loop gain of the Rasbiq output buffer into the ADC load
.include ../cells/rasbiq.spice
.include ../cells/rasbiq4.spice
.include ../cells/wire_loads.spice
.include harness.spice
.include adc.spice
.param inject=0

* SIGNAL
Vsig vsig 0 dc 1.65
Rvin vsig vin 10k

* IP WITH THE BUFFER LOOP OPENED
* The same blocks and wire loads as a bench of the top cell, with a probe in the buffer's feedback.
Xbias vdd 0 iref trim0 trim1 trim2 trim3 pd vbt vbb pdb bias
.if (sections == 2)
Xsection_a vdd 0 vin vref vbt n2a pd pdb section_a
Xsection_b vdd 0 n2a vref vbt n2 pd pdb section_b
Xsection_wire 0 n2a section_wire ; estimated wiring between the sections
.else
Xcore vdd 0 vin vref vbt n2 pd pdb core
.endif
Xbuffer vdd 0 n2 inn vout vbb pd buffer
Xwires 0 vbt vbb n2 vout wire_loads ; estimated top-level wiring


* TIAN PROBE
Vprobe vout inn dc 0 ac {1-inject}
Iprobe 0 vout dc 0 ac {inject}

.control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

.include tian_probe.ctl
.endc
.end
