Whole-chain transient of Rasbiq from a supply ramp
.include ../cells/rasbiq.spice
.include ../cells/rasbiq4.spice
.include ../cells/wire_loads.spice
.include harness.spice
.include adc.spice

* SIGNAL
* 60 mVpp at 20 kHz from 40 us on, added to the ramped 1.65 V common mode
.param amplitude=30m
Vsig_dc vsig_dc 0 dc 1.65 pwl(0 0 {ramp} 1.65)
Vsig vsig vsig_dc dc 0 sin(0 {amplitude} 20k 40u)
Rvin vsig vin 10k

* DEVICE UNDER TEST
.if (sections == 2)
Xdut vdd 0 vin vref iref trim0 trim1 trim2 trim3 pd vout rasbiq4
Xsection_wire 0 xdut.n2a section_wire ; estimated wiring between the sections
.else
Xdut vdd 0 vin vref iref trim0 trim1 trim2 trim3 pd vout rasbiq
.endif
Xwires 0 xdut.vbt xdut.vbb xdut.n2 vout wire_loads ; estimated top-level wiring

* TOLERANCE
* The run reads a gain to 0.01 dB and a THD near -50 dBc, which reltol=1e-3 holds as well as the
* sign-off's 1e-4 (rasbiq4, slow, code 0: THD -46.99 against -47.03 dBc, gain within 0.0001 dB)
* in two thirds of the time.
.options reltol=1e-3

.control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

save v(vout) v(vin) v(vsig) v(vsupply) i(vsupply)
* A 50 ns step limit keeps 1,000 points in each period of a 20 kHz tone; the clock's edges
* are breakpoints, which set their own steps.
tran 10n 200u 0 50n
wrdata function.txt v(vout) v(vin) v(vsig) v(vsupply) i(vsupply)
.endc
.end
