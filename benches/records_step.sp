Step response of Rasbiq through the whole chain
.include ../cells/rasbiq.spice
.include ../cells/wire_loads.spice
.include harness.spice
.include adc.spice

* RECORD
* The step (in volts) rises in 1 ns at 400 us, once the start-up and the quiet pair well have
* settled.
.param step=10m clocked=0
.param edge=400u stop=430u
.csparam step={step}
.csparam clocked={clocked}
.csparam edge={edge}
.csparam stop={stop}
.csparam supply={vdd}

* SIGNAL
Vsig vsig 0 dc 1.65 pwl(0 0 {ramp} 1.65 {edge} 1.65 {edge + 1n} {1.65 + step})
Rvin vsig vin 10k

* DEVICE UNDER TEST
* POWER-UP
* pd is held high through the supply ramp and released at 20 us, as the datasheet recommends,
* so the quiet pair well starts at vdd. After a power-up with pd low it takes about 0.4 ms to come
* within 10 mV of vdd. The harness's pd driver is left unconnected.
Vwake wake_source 0 dc 0 pwl(0 0 {ramp} {vdd} 20u {vdd} 20.01u 0)
Rwake wake_source wake 1k

Xdut vdd 0 vin vref iref trim0 trim1 trim2 trim3 wake vout rasbiq
Xwires 0 xdut.vbt xdut.vbb xdut.n2 vout wire_loads ; estimated top-level wiring

.control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

* Hold the sampling switch closed unless clocked is set. Each clock edge kicks vout by up
* to 1.7 mV for less than 100 ns, far outside a 0.1% band around a 10 mV step. The held pulse's
* period runs past the end of the run, because it would still set a breakpoint at every edge.
if clocked = 0
  alter @vclock[pulse] = [ $&supply $&supply 0 2e-9 2e-9 4.96e-7 1 ]
  alter @vclockb[pulse] = [ 0 0 0 2e-9 2e-9 4.96e-7 1 ]
end

echo "step = $&step" > records_step_settings.txt
echo "edge = $&edge" >> records_step_settings.txt

save v(vout) v(vin) v(vsig)
tran 10n $&stop 0 20n
wrdata records_step.txt v(vin) v(vout) v(vsig)
.endc
.end
