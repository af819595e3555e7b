Whole-chain THD of Rasbiq at one amplitude and frequency
.include ../cells/rasbiq.spice
.include ../cells/wire_loads.spice
.include harness.spice
.include adc.spice

* RECORD
* The amplitude is peak to peak, in volts. The tone starts at 40 us, once the start-up has
* settled, and is analysed from 400 us over an even number of periods (the floor is read
* halfway between harmonics), at least 100 us of them. The quiet pair well settles from the
* wake-up at 20 us for some 0.3 ms at the microvolt level, which an earlier window would read
* as a floor near -90 dBc.
.param amplitude=60m frequency=20k
.param onset=40u start=400u
.param periods={2*max(1, ceil(50u*frequency - 1e-6))}
* The run goes 1 us past the last period, so rounding never cuts the window short.
.param stop={start + periods/frequency + 1u}
.csparam frequency={frequency}
.csparam amplitude={amplitude}
.csparam start={start}
.csparam periods={periods}
.csparam stop={stop}

* SIGNAL
Vsig_dc vsig_dc 0 dc 1.65 pwl(0 0 {ramp} 1.65)
Vsig vsig vsig_dc dc 0 sin(0 {amplitude/2} {frequency} {onset})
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

echo "frequency = $&frequency" > records_thd_settings.txt
echo "amplitude = $&amplitude" >> records_thd_settings.txt
echo "start = $&start" >> records_thd_settings.txt
echo "periods = $&periods" >> records_thd_settings.txt

save v(vout) v(vin) v(vsig)
tran 10n $&stop 0 20n
wrdata records_thd.txt v(vin) v(vout) v(vsig)
.endc
.end
