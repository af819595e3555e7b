# Power-down bench

## What failed
The first cuts of the power-down bench (benches/powerdown.sp) went wrong three ways on the schematic core, in `signoff sim` runs of the bench with --schematic on 2026-12-25 (through a configuration under build/ that added the bench before signoff/rasbiq.toml listed it).

- A 100 ms transient in power-down filled 4 GB of memory and was stopped.
- pd_current came out negative, -0.069 nA at slow and -40 C.
- The wake-up never met the 1 mV test, because vout never stayed within 1 mV.

## Cause
The ADC clock's 2 ns edges at 1 MS/s set the time step of every transient, whatever the run is for, and every vector was kept. The mean was taken on a uniform 5 ns grid (as the power of the function bench is), which aliases the clock's nanosecond current spikes into a figure of tens of picoamperes. Each clock edge kicks vout by 1.2 to 1.8 mV for about 20 ns, a disturbance that the converter never samples.

## Fix
- The runs save only the vectors that they need. The sleep run lasts 300 us and the two leakage runs 200 us each, and these three runs hold the sampling switch closed, so their time step is no longer set by the clock. The wake-up run keeps the clock.
- Means are trapezoids on the record's own points (measure.mean_between). With them every point of the bench reads a positive current.
- The wake-up is judged on vout averaged over one clock period.

Still open: the current into a forced vout decays roughly as 1/t after the supply ramp (at slow and -40 C with 0.3 V forced, from 326 pA over 20 to 40 us to 34 pA over 180 to 200 us), so at cold the leakage figure overstates the DC leakage. We did not find its source by a run. The figure stays well inside the 1 nA row.
