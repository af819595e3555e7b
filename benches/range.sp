DC input range of Rasbiq at the trimmed code
.include ../cells/rasbiq.spice
.include ../cells/rasbiq4.spice
.include ../cells/wire_loads.spice
.include harness.spice
.include adc.spice

* SIGNAL
Vsig vsig 0 dc 1.65 ac 1
Rvin vsig vin 10k

* DEVICE UNDER TEST
.if (sections == 2)
Xdut vdd 0 vin vref iref trim0 trim1 trim2 trim3 pd vout rasbiq4
Xsection_wire 0 xdut.n2a section_wire ; estimated wiring between the sections
.else
Xdut vdd 0 vin vref iref trim0 trim1 trim2 trim3 pd vout rasbiq
.endif
Xwires 0 xdut.vbt xdut.vbb xdut.n2 vout wire_loads ; estimated top-level wiring

* WELL LEAKAGE
* Neither the models nor the extraction carry the n-well junction, so a run may draw the quiet
* pair well's leakage to the substrate from this source; rasbiq4 has one such well in each section.
.param well_leak=0
* well_low follows the lower well, and draws nothing from either.
.if (sections == 2)
Ileak_a xdut.xsection_a.well 0 dc {well_leak}
Ileak_b xdut.xsection_b.well 0 dc {well_leak}
Bwell well_low 0 v=min(v(xdut.xsection_a.well), v(xdut.xsection_b.well))
.else
Ileak xdut.xcore.well 0 dc {well_leak}
Bwell well_low 0 v=v(xdut.xcore.well)
.endif

.control
* A failed operating point must stop the run, not fall back to a transient one.
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

.include trim_search.ctl

* SWEEPS UP AND DOWN FROM THE CENTRE
* Each sweep starts from the operating point at 1.65 V and follows the input outward, as a
* bridge's level drifts. An operating point solved cold at a far end can fail to converge.
alterparam code = $best_code
reset
echo "code = $best_code"
op
wrdata range_well v(vdd) v(well_low)
destroy all
dc Vsig 1.65 2.2 2m
wrdata range_up v(vout) v(vin)
destroy all
dc Vsig 1.65 1.1 -2m
wrdata range_down v(vout) v(vin)
.endc
.end
