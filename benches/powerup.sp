Power-up of Rasbiq with pd low and the input at the floor of the range
.include ../cells/rasbiq.spice
.include ../cells/wire_loads.spice
.include harness.spice
.include adc.spice

* SIGNAL
* The trim search runs at 1.65 V, the power-up at input_level.
.param input_level=1.55 signal_level=1.65 stop=4m
.csparam power_level={input_level}
.csparam supply={vdd}
.csparam record={stop}
Vsig vsig 0 dc {signal_level} pwl(0 0 {ramp} {signal_level}) ac 1
Rvin vsig vin 10k

* DEVICE UNDER TEST
Xdut vdd 0 vin vref iref trim0 trim1 trim2 trim3 pd vout rasbiq
Xwires 0 xdut.vbt xdut.vbb xdut.n2 vout wire_loads ; estimated top-level wiring

.control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

.include trim_search.ctl
alterparam code = $best_code
alterparam signal_level = $&power_level
echo "code = $best_code"
reset

* The sampling switch is held closed, because its 2 ns edges would set the time step of
* milliseconds and bear on neither the well nor the loop. A held pulse still sets a breakpoint at
* every edge, so its period runs past the end of the run.
alter @vclock[pulse] = [ $&supply $&supply 0 2e-9 2e-9 4.96e-7 1 ]
alter @vclockb[pulse] = [ 0 0 0 2e-9 2e-9 4.96e-7 1 ]
save v(vout) v(vdd) v(xdut.xcore.well)
tran 1u $&record 0 1u
wrdata powerup v(vout) v(vdd) v(xdut.xcore.well)
.endc
.end
