.subckt section_a vdd vss vin vref vbt n2 pd pdb

* TRANSCONDUCTORS
* G3 and GQ face the same way on purpose. They are identical, share n1 with the same
* polarity and carry the same residual, so the error that G3 leaves on n1 cancels the
* residual of GQ there. Only G1 and G2 add to the output offset (2e/A rather than 4e/A).
* G1 and G2 set the input range, so only their pairs sit on the quiet well for the body effect.
* GQ's and G3's inputs rest at vref and n1, so their wells stay on their own sources and carry
* no supply ripple into n1 and n2.
XG1 vdd vss vref vin n1 vbt well tail1 transconductor ; input
XG2 vdd vss n2 vref n1 vbt well tail2 transconductor ; feedback integrator
XGQ vdd vss vref n1 n1 vbt tailq tailq transconductor ; damping, 1/gm load
XG3 vdd vss vref n1 n2 vbt tail3 tail3 transconductor ; forward integrator

* POWER-DOWN HOLD
* Transmission gates hold n1 and n2 at vref, so a wake-up starts at the operating point.
* In operation both sides sit at 1.65 V, so the open switches leak next to nothing.
XSN1 n1 pd vref vss sg13_hv_nmos w=0.3u l=0.45u
XSP1 n1 pdb vref vdd sg13_hv_pmos w=0.3u l=0.4u
XSN2 n2 pd vref vss sg13_hv_nmos w=0.3u l=0.45u
XSP2 n2 pdb vref vdd sg13_hv_pmos w=0.3u l=0.4u

* QUIET PAIR WELL
* A long PMOS in triode, its gate on the tail bias line, holds the well near vdd at DC. With the
* 1.5 pF and the pairs' gate capacitance it filters the supply from about 2 kHz up, so the well
* no longer follows vdd in the band. It must still carry three times the wells' junction leakage
* at 85 C (about 60 pA, not simulated) with under 10 mV of drop.
XMWa well vbt well1 vdd sg13_hv_pmos w=0.3u l=10u ; six 10 um segments, tens of MOhm at Vds near 0
XMWb well1 vbt well2 vdd sg13_hv_pmos w=0.3u l=10u
XMWc well2 vbt well3 vdd sg13_hv_pmos w=0.3u l=10u
XMWd well3 vbt well4 vdd sg13_hv_pmos w=0.3u l=10u
XMWe well4 vbt well5 vdd sg13_hv_pmos w=0.3u l=10u
XMWf well5 vbt vdd vdd sg13_hv_pmos w=0.3u l=10u
XMPU well well vdd vdd sg13_hv_pmos w=0.3u l=0.4u ; power-up catch, off within a threshold of vdd
XCW well vss cap_cmim w=31.6u l=31.6u ; 1.5 pF

* WELL RESET
* In power-down vbt sits at vdd and the long PMOS is off, so a switch holds the well at vdd and
* every wake-up starts with the body effect in place.
XMWS well pdb vdd vdd sg13_hv_pmos w=0.3u l=0.4u

* C1 THREE UNITS
* Section A of the fourth-order filter, Q 0.541. C1/C2 sits near 0.21, below the ideal 0.29, to
* offset the Q rise from the mirror pole.
XC1a n1 vss cap_cmim w=24.2u l=24.2u ; 0.88 pF unit, as in the core
XC1b n1 vss cap_cmim w=24.2u l=24.2u
XC1c n1 vss cap_cmim w=24.2u l=24.2u

* C2 FOURTEEN UNITS
* sqrt(C1 C2) is 6.5 units against section B's 7, which puts the two f0 together in simulation.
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
XC2m n2 vss cap_cmim w=24.2u l=24.2u
XC2n n2 vss cap_cmim w=24.2u l=24.2u

.ends section_a
