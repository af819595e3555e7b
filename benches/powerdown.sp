Power-down of Rasbiq: supply current, wake-up and output leakage
.include ../cells/rasbiq.spice
.include ../cells/rasbiq4.spice
.include ../cells/wire_loads.spice
.include harness.spice
.include adc.spice

* REFERENCE MIRROR
* An ideal source into a pin that a switch opens would drive it to hundreds of volts, so iref
* comes from a PMOS mirror on vdd as on the chip, and the harness's own source carries nothing.
* The diode branch is the chip's reference itself and sits ahead of the supply ammeter, so it
* stays out of the power-down current; the output device is counted with the IP.
.param iref_current=0
XMref reference reference vdd vdd sg13_hv_pmos w=2u l=4u
Ireference reference 0 dc 1u pwl(0 0 {ramp} 1u)
XMout iref reference vdd_ip vdd_ip sg13_hv_pmos w=2u l=4u ; matches XMref
Vip vdd vdd_ip 0 ; supply ammeter

* POWER-DOWN PIN
* The pin needs edges during a run, so the deck drives it through its own 1 kOhm and leaves
* the harness's pd driver unconnected. It is asserted from power-up (asleep=1) or at sleep,
* and released at wake.
.param asleep=1 sleep=20u wake=1
.csparam supply={vdd}
Vsleep sleep_source 0 dc 0 pwl(0 0 {ramp} {vdd*asleep} {sleep} {vdd*asleep} {sleep+10n} {vdd}
+ {wake} {vdd} {wake+10n} 0)
Rsleep sleep_source sleep 1k

* SIGNAL
* A wake-up at the floor of the input range needs the pair well's body effect from the first
* microsecond, so a run may set input_level there. The trim search runs at 1.65 V all the same.
.param input_level=1.65 signal_level=1.65
.csparam wake_level={input_level}
Vsig vsig 0 dc {signal_level} ac 1
Rvin vsig vin 10k

* FORCED OUTPUT
* Rforce is open except in the leakage runs. The ammeter sits between the pin and the ADC load.
.param force_ohms=1e15 force_level=0.3
Vforce force 0 dc {force_level} pwl(0 0 {ramp} {force_level})
Rforce vout force {force_ohms}
Vpin vout pin 0

* DEVICE UNDER TEST
.if (sections == 2)
Xdut vdd_ip 0 vin vref iref trim0 trim1 trim2 trim3 sleep pin rasbiq4
Xsection_wire 0 xdut.n2a section_wire ; estimated wiring between the sections
.else
Xdut vdd_ip 0 vin vref iref trim0 trim1 trim2 trim3 sleep pin rasbiq
.endif
Xwires 0 xdut.vbt xdut.vbb xdut.n2 pin wire_loads ; estimated top-level wiring

.control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

.include trim_search.ctl
alterparam code = $best_code
alterparam signal_level = $&wake_level
echo "code = $best_code"

* ASLEEP
* Asserted once the filter runs, so vout floats from near 1.65 V. Asleep from power-up it would
* start near vss and drift for milliseconds on the ADC's 1 GOhm leakage.
alterparam asleep = 0
alterparam sleep = 40u
reset
* The sampling switch is held closed in the long runs, because the clock's 2 ns edges would set
* the time step of hundreds of microseconds and bear on no current drawn here. A held pulse still
* sets a breakpoint at every edge, so its period runs past the end of the run. The step is
* limited to 500 ns instead; unlimited steps lost convergence once at tt, -40 C, with noopiter set.
alter @vclock[pulse] = [ $&supply $&supply 0 2e-9 2e-9 4.96e-7 1 ]
alter @vclockb[pulse] = [ 0 0 0 2e-9 2e-9 4.96e-7 1 ]
save i(vip)
tran 1u 300u 0 500n
wrdata powerdown_asleep i(vip)
destroy all

* WAKE-UP
* Asleep from power-up, so vout starts near vss and makes its whole swing.
alterparam asleep = 1
alterparam sleep = 20u
alterparam wake = 40u
reset
save v(vout) v(sleep)
* A 50 ns step limit resolves a wake-up of about 10 us finely; the clock's edges are
* breakpoints, which set their own steps.
tran 10n 100u 0 50n
wrdata powerdown_wake v(vout) v(sleep)
destroy all

* OUTPUT LEAKAGE
alterparam wake = 1
alterparam force_ohms = 1
foreach level 0.3 3.0
  alterparam force_level = $level
  reset
  alter @vclock[pulse] = [ $&supply $&supply 0 2e-9 2e-9 4.96e-7 1 ]
  alter @vclockb[pulse] = [ 0 0 0 2e-9 2e-9 4.96e-7 1 ]
  save i(vpin)
  tran 1u 200u 0 500n
  wrdata powerdown_leak_$level i(vpin)
  destroy all
end
.endc
.end
