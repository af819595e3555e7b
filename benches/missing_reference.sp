Rasbiq with its reference current missing
.include ../cells/rasbiq.spice
.include ../cells/wire_loads.spice
.include harness.spice
.include adc.spice

* SIGNAL
* 60 mVpp at 20 kHz from 700 us on, once the filter has settled without its reference
Vsig_dc vsig_dc 0 dc 1.65 pwl(0 0 {ramp} 1.65)
Vsig vsig vsig_dc dc 0 sin(0 30m 20k 700u)
Rvin vsig vin 10k

* DEVICE UNDER TEST
Xdut vdd 0 vin vref iref trim0 trim1 trim2 trim3 pd vout rasbiq
Xwires 0 xdut.vbt xdut.vbb xdut.n2 vout wire_loads ; estimated top-level wiring

.control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

save v(vout) v(vin) v(vsig)
tran 20n 1m 0 50n
wrdata missing_reference.txt v(vout) v(vin) v(vsig)
.endc
.end
