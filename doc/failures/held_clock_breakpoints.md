# Held clock edges set the time step

## What failed
The power-down bench holds the ADC's sampling switch closed in its long runs, so that the clock's 2 ns edges do not set the time step, as its comment said. The runs were slow all the same. With the sign-off of rasbiq4 beside rasbiq's, CI would have run well past 15 minutes, and the power-down bench was the largest part of rasbiq's simulation time (1,354 of about 4,300 CPU seconds in the sign-off run of 2026-12-25). At tt, code 7, the 300 us run with pd high took 9,420 time points, a median step of 2.6 ns, and 26.9 s.

## Cause
The bench held the switch by setting both levels of each clock pulse to the same value and kept the pulse's 1 us period. ngspice still puts a breakpoint at every edge of such a pulse and cuts its step there, so the held clock cost as many points as a running one.

## Fix
- The held pulses get a period of 1 s, longer than any run, so they set no breakpoints. The same run then takes 626 points and 3.9 s, and its supply current over the last 100 us is 0.09656 nA against 0.09663 nA before. The power-up and records step decks hold their clocks the same way.
- The clocked runs (function, pd_toggle and the wake-up of powerdown) limit the step to 50 ns in place of 20 ns. At slow, code 0, the function run fell from 74.5 s to 53.3 s, with THD -52.35 dBc against -52.28 dBc and the gain -0.0297 dB against -0.0299 dB.
- The trim search bisects the codes, because the corner rises with the code. It runs five AC analyses at most, where it ran sixteen, and picks the same code. The trim bench gave the same figures at tt (-40, 27 and 85 C) as the sign-off run before it.
- Rows at 27 C that drew the same 30 mismatch samples as offset_sigma, and the typical peaking row, now name no temperature or 27 C, so they share the locked rows' runs.

After these changes `signoff run signoff/rasbiq.toml` took 3,394 CPU seconds and passed, beside two other workers on the machine.
