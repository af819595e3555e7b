# Held clock edges set the time step

## What failed
The power-down bench holds the ADC's sampling switch closed in its long runs, so that the clock's 2 ns edges do not set the time step, as its comment said. The runs were slow all the same. With the sign-off of rasbiq4 beside rasbiq's, CI would have run well past 15 minutes, and the power-down bench was the largest part of rasbiq's simulation time (1,354 of about 4,300 CPU seconds in the sign-off run of 2026-12-25). In a scratch run of that sign-off's deck (extracted blocks) at tt, code 7, the 300 us run with pd high took 9,420 time points, a median step of 2.6 ns, and 26.9 s.

## Cause
The bench held the switch by setting both levels of each clock pulse to the same value and kept the pulse's 1 us period. ngspice still puts a breakpoint at every edge of such a pulse and cuts its step there, so the held clock cost as many points as a running one.

## Fix
- The held pulses get a period of 1 s, longer than any run, so they set no breakpoints. The same run then took 626 points and 3.9 s, and its supply current over the last 100 us was 0.09656 nA against 0.09663 nA before. The power-up and records step decks hold their clocks the same way.
- Without breakpoints the steps grew long, and the held runs lost convergence at pd's edge at tt -40 C in the first clean-clone CI of both variants. They now step at most 500 ns, which took 913 points and 3.7 s on the failing case.
- The trim search bisects the codes, because the corner rises with the code. It runs five AC analyses at most, where it ran sixteen, and picks the same code; the trim bench gave the same figures at tt as before. The trim bench no longer adds the responses of codes 0 and 15, which no row reads, except where a datasheet run sets every_code.
- The clocked runs (function, pd_toggle and the wake-up of powerdown) limit the step to 50 ns in place of 20 ns. function and pd_toggle also run at reltol 1e-3: in scratch runs of rasbiq4's sign-off deck (extracted blocks) at slow, code 0, THD moved from -47.03 to -46.99 dBc and its run took 74 s in place of 107 s.
- Every operating point falls back to dynamic gmin stepping, and itl2=15 drops a gmin step that has not converged after 15 iterations in place of 100. An operating point of rasbiq4 at tt (extracted blocks, scratch run) took 891 iterations in place of 1,620, with the same voltages to ten digits. noopiter saved 100 more but also made the held power-down runs lose convergence, so it is not set.
- We tried solving the trim bench's 16 operating points as four DC sweeps of the pins trim0 and trim1, each step starting from the last, which cut a trim run from 60 s to 26 s at tt with the same offsets to 10 nV. The planted fault transient_operating_point then stopped the sweeps with "Transient op failed" instead of leaving a half-started circuit, so operating_point could not catch it, and we kept one cold operating point a code.
- The dc bench reads vout - vin through a probe after tf, so it solves one operating point in place of two, with the same figures.
- Rows at 27 C that drew the same 30 mismatch samples as offset_sigma, and the typical peaking row, share the locked rows' runs. The planted faults of the trim bench are judged on one typical run, the variant-free cell bench runs for rasbiq alone, and the project rows on long benches come first, so that their runs start early.
- In CI, rasbiq's sign-off runs at a lower priority than rasbiq4's, which has more to do.

The first clean-clone .ci/run with both variants, with the bisection, the held clocks and the 50 ns limit already in, took 17 min 40 s (7,447 CPU seconds on 8 cores). With everything above but the priority it took 14 min 12 s (6,111 CPU seconds), and with the priority too 13 min 17 s (commit 376a1f7, 5,845 CPU seconds), with the same figures.
