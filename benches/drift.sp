Trim search of Rasbiq at every code, loop nodes set to start at the signal reference
.include ../cells/rasbiq.spice
.include ../cells/wire_loads.spice
.include harness.spice
.include adc.spice

* SIGNAL
Vsig vsig 0 dc 1.65 ac 1
Rvin vsig vin 10k

* DEVICE UNDER TEST
Xdut vdd 0 vin vref iref trim0 trim1 trim2 trim3 pd vout rasbiq
Xwires 0 xdut.vbt xdut.vbb xdut.n2 vout wire_loads ; estimated top-level wiring

* CONVERGENCE
* The trim deck's operating point fails at 14 of the 16 codes at tt 0 C and at 3 of them at 1 C,
* where gmin and source stepping both stall. Starting n1, n2 and vout at 1.65 V converges at every
* code, and at -40, 27, 55 and 85 C gives the trim deck's codes and corners.
.nodeset v(xdut.xcore.n1)=1.65 v(xdut.n2)=1.65 v(vout)=1.65

.control
* A failed operating point must stop the run, not fall back to a transient one.
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

foreach trim 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $trim
  reset
  op
  wrdata trim_op_$trim v(vout) v(vin)
  ac dec 40 1k 10meg
  wrdata trim_ac_$trim v(vout) v(vsig)
  destroy all
end
.endc
.end
