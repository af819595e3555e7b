.subckt transconductor vdd vss inp inn out vbt well tail

* TAIL
* Two halves of 6u x 6u, drawn apart in the common-centroid tail array of the core.
* W/L stays at 2 for the headroom. The area is nine times the first cut's, because the
* tails' mismatch set the spread of the DC gain gm1/gm2.
XMTa tail vbt vdd vdd sg13_hv_pmos w=6u l=6u ; copy of the bias diode, so the tail follows the trim code
XMTb tail vbt vdd vdd sg13_hv_pmos w=6u l=6u

* INPUT PAIR
* The core ties the n-well either to the tail or to its quiet well node near vdd. On that node the
* body effect raises VSG by about 0.1 V, which keeps the diode-side device saturated at a lower
* input when VK is high (slow, 85 C).
XM1 mirror inp tail well sg13_hv_pmos w=30u ng=4 l=10u ; 300 um2 for offset sigma, about 8 uS at 0.63 uA
XM2 out inn tail well sg13_hv_pmos w=30u ng=4 l=10u ; matches XM1, four fingers a side for AABBBBAA

* MIRROR LOAD
* Four 0.57u x 10u segments put the diode node at 1.65 V at typical and nominal code.
* The output then rests at the diode voltage and the cell has no systematic offset.
XM3a mirror mirror diode1 vss sg13_hv_nmos w=0.57u l=10u ; 40 um in all for rds, pole near 2 MHz
XM3b diode1 mirror diode2 vss sg13_hv_nmos w=0.57u l=10u
XM3c diode2 mirror diode3 vss sg13_hv_nmos w=0.57u l=10u
XM3d diode3 mirror vss vss sg13_hv_nmos w=0.57u l=10u
XM4a out mirror sink1 vss sg13_hv_nmos w=0.57u l=10u ; matches the diode stack
XM4b sink1 mirror sink2 vss sg13_hv_nmos w=0.57u l=10u
XM4c sink2 mirror sink3 vss sg13_hv_nmos w=0.57u l=10u
XM4d sink3 mirror vss vss sg13_hv_nmos w=0.57u l=10u

.ends transconductor
