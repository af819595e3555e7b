Function of Rasbiq after power-down and wake-up
.include ../cells/rasbiq.spice
.include ../cells/rasbiq4.spice
.include ../cells/wire_loads.spice
.include harness.spice
.include adc.spice

* SIGNAL
* 60 mVpp at 20 kHz from 40 us on, as in the whole-chain transient
Vsig_dc vsig_dc 0 dc 1.65 pwl(0 0 {ramp} 1.65)
Vsig vsig vsig_dc dc 0 sin(0 30m 20k 40u)
Rvin vsig vin 10k

* REFERENCE MIRROR
* The switch opens the iref pin in power-down, so it is fed from a PMOS mirror on vdd as on the
* chip, and the harness's ideal source carries nothing.
.param iref_current=0
XMref reference reference vdd vdd sg13_hv_pmos w=2u l=4u
Ireference reference 0 dc 1u pwl(0 0 {ramp} 1u)
XMout iref reference vdd vdd sg13_hv_pmos w=2u l=4u ; matches XMref

* POWER-DOWN PIN
* Asserted from power-up, released at 20 us, asserted at 50 us and released again at 70 us.
* The deck drives the pin through its own 1 kOhm, because the harness's pd driver has no edges.
.param sleeps=1
Vsleep sleep_source 0 dc 0 pwl(0 0 {ramp} {vdd*sleeps} 20u {vdd*sleeps} 20.01u 0
+ 50u 0 50.01u {vdd*sleeps} 70u {vdd*sleeps} 70.01u 0)
Rsleep sleep_source sleep 1k

* DEVICE UNDER TEST
.if (sections == 2)
Xdut vdd 0 vin vref iref trim0 trim1 trim2 trim3 sleep vout rasbiq4
Xsection_wire 0 xdut.n2a section_wire ; estimated wiring between the sections
.else
Xdut vdd 0 vin vref iref trim0 trim1 trim2 trim3 sleep vout rasbiq
.endif
Xwires 0 xdut.vbt xdut.vbb xdut.n2 vout wire_loads ; estimated top-level wiring

* TOLERANCE
* Both runs share the tolerance, and reltol=1e-3 moved the gain change by under 0.0001 dB and
* the THD change by 0.04 dB against the sign-off's 1e-4 (rasbiq, fast), in less time.
.options reltol=1e-3

.control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

* TOGGLED
save v(vout) v(vsig) v(sleep)
* A 50 ns step limit keeps 1,000 points in each period of a 20 kHz tone; the clock's edges
* are breakpoints, which set their own steps.
tran 10n 200u 0 50n
wrdata pd_toggle_slept v(vout) v(vsig) v(sleep)
destroy all

* NEVER ASLEEP
alterparam sleeps = 0
reset
save v(vout) v(vsig) v(sleep)
tran 10n 200u 0 50n
wrdata pd_toggle_awake v(vout) v(vsig) v(sleep)
.endc
.end
