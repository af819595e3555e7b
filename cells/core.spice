.subckt core vdd vss vin vref vbt n2 pd pdb

* TRANSCONDUCTORS
* G3 and GQ face the same way on purpose. They are identical, share n1 with the same
* polarity and carry the same residual, so the error that G3 leaves on n1 cancels the
* residual of GQ there. Only G1 and G2 add to the output offset (2e/A rather than 4e/A).
XG1 vdd vss vref vin n1 vbt well transconductor ; input
XG2 vdd vss n2 vref n1 vbt well transconductor ; feedback integrator
XGQ vdd vss vref n1 n1 vbt well transconductor ; damping, 1/gm load
XG3 vdd vss vref n1 n2 vbt well transconductor ; forward integrator

* POWER-DOWN HOLD
* Transmission gates hold n1 and n2 at vref, so a wake-up starts at the operating point.
* In operation both sides sit at 1.65 V, so the open switches leak next to nothing.
XSN1 n1 pd vref vss sg13_hv_nmos w=0.3u l=0.45u
XSP1 n1 pdb vref vdd sg13_hv_pmos w=0.3u l=0.4u
XSN2 n2 pd vref vss sg13_hv_nmos w=0.3u l=0.45u
XSP2 n2 pdb vref vdd sg13_hv_pmos w=0.3u l=0.4u

* PAIR WELL FILTER
* The pairs' wells sit at vdd for the body effect, but through a low-pass. Wired straight to
* vdd, the pairs' gate and channel capacitance to the well carried the supply into n1 and n2
* and left 26 dB of rejection at 1 MHz.
XRW vdd well vss rppd w=0.5u l=120u b=15 ; about 1 MOhm, leakage drops only microvolts
XCW well vss cap_cmim w=31.6u l=31.6u ; 1.5 pF, corner near 60 kHz with the wells' own capacitance

* C1 FOUR UNITS
* C1/C2 is set below the ideal 1/2 to offset the Q rise from the mirror pole and from the
* pairs' gate capacitance to the filtered well, which loads n1 through GQ and G3.
XC1a n1 vss cap_cmim w=24.2u l=24.2u ; 0.88 pF unit, sets 200 kHz at typical and nominal code
XC1b n1 vss cap_cmim w=24.2u l=24.2u
XC1c n1 vss cap_cmim w=24.2u l=24.2u
XC1d n1 vss cap_cmim w=24.2u l=24.2u

* C2 TWELVE UNITS
XC2a n2 vss cap_cmim w=24.2u l=24.2u
XC2b n2 vss cap_cmim w=24.2u l=24.2u
XC2c n2 vss cap_cmim w=24.2u l=24.2u
XC2d n2 vss cap_cmim w=24.2u l=24.2u
XC2e n2 vss cap_cmim w=24.2u l=24.2u
XC2f n2 vss cap_cmim w=24.2u l=24.2u
XC2g n2 vss cap_cmim w=24.2u l=24.2u
XC2h n2 vss cap_cmim w=24.2u l=24.2u
XC2i n2 vss cap_cmim w=24.2u l=24.2u
XC2j n2 vss cap_cmim w=24.2u l=24.2u
XC2k n2 vss cap_cmim w=24.2u l=24.2u
XC2l n2 vss cap_cmim w=24.2u l=24.2u

.ends core
