.subckt bias vdd vss iref trim0 trim1 trim2 trim3 vbt vbb

* INPUT MIRROR
XMCR iref iref mirror vss sg13_hv_nmos w=12u l=2u ng=12 ; diode stack, so iref is the cascode gate and no bias loop is needed
XMR mirror mirror vss vss sg13_hv_nmos w=12u l=10u ng=12 ; 12 fingers of the DAC unit set Iu, long L for matching

* VBB BRANCH
XMB copy mirror vss vss sg13_hv_nmos w=11.5u l=10u ng=12 ; 4% short of the input because the buffer copies sit at a larger Vsd than the diode
XMCB vbb iref copy vss sg13_hv_nmos w=12u l=2u ng=12
XMPB vbb vbb vdd vdd sg13_hv_pmos w=4u l=2u ; buffer unit device

* TRIM DAC FIXED PART
XMF1 fixed mirror vss vss sg13_hv_nmos w=1u l=10u ; Iu about iref/12, tune Iu with this width on all 23 units
XMF2 fixed mirror vss vss sg13_hv_nmos w=1u l=10u
XMF3 fixed mirror vss vss sg13_hv_nmos w=1u l=10u
XMF4 fixed mirror vss vss sg13_hv_nmos w=1u l=10u
XMF5 fixed mirror vss vss sg13_hv_nmos w=1u l=10u
XMF6 fixed mirror vss vss sg13_hv_nmos w=1u l=10u
XMF7 fixed mirror vss vss sg13_hv_nmos w=1u l=10u
XMF8 fixed mirror vss vss sg13_hv_nmos w=1u l=10u
XMCF vbt iref fixed vss sg13_hv_nmos w=8u l=2u ng=8 ; one cascode finger per unit keeps Vds equal to the input

* TRIM BIT 0
XMU0 drain0 mirror vss vss sg13_hv_nmos w=1u l=10u
XMS0 drain0 trim0 switch0 vss sg13_hv_nmos w=1u l=0.45u ; sits under the cascode, so its drop hardly matters
XMC0 vbt iref switch0 vss sg13_hv_nmos w=1u l=2u

* TRIM BIT 1
XMU1A drain1 mirror vss vss sg13_hv_nmos w=1u l=10u
XMU1B drain1 mirror vss vss sg13_hv_nmos w=1u l=10u
XMS1 drain1 trim1 switch1 vss sg13_hv_nmos w=1u l=0.45u
XMC1 vbt iref switch1 vss sg13_hv_nmos w=2u l=2u ng=2

* TRIM BIT 2
XMU2A drain2 mirror vss vss sg13_hv_nmos w=1u l=10u
XMU2B drain2 mirror vss vss sg13_hv_nmos w=1u l=10u
XMU2C drain2 mirror vss vss sg13_hv_nmos w=1u l=10u
XMU2D drain2 mirror vss vss sg13_hv_nmos w=1u l=10u
XMS2 drain2 trim2 switch2 vss sg13_hv_nmos w=2u l=0.45u
XMC2 vbt iref switch2 vss sg13_hv_nmos w=4u l=2u ng=4

* TRIM BIT 3
XMU3A drain3 mirror vss vss sg13_hv_nmos w=1u l=10u
XMU3B drain3 mirror vss vss sg13_hv_nmos w=1u l=10u
XMU3C drain3 mirror vss vss sg13_hv_nmos w=1u l=10u
XMU3D drain3 mirror vss vss sg13_hv_nmos w=1u l=10u
XMU3E drain3 mirror vss vss sg13_hv_nmos w=1u l=10u
XMU3F drain3 mirror vss vss sg13_hv_nmos w=1u l=10u
XMU3G drain3 mirror vss vss sg13_hv_nmos w=1u l=10u
XMU3H drain3 mirror vss vss sg13_hv_nmos w=1u l=10u
XMS3 drain3 trim3 switch3 vss sg13_hv_nmos w=4u l=0.45u
XMC3 vbt iref switch3 vss sg13_hv_nmos w=8u l=2u ng=8

* TAIL REFERENCE
XMPTa vbt vbt vdd vdd sg13_hv_pmos w=6u l=6u ; same two halves as each of the four tails
XMPTb vbt vbt vdd vdd sg13_hv_pmos w=6u l=6u

* WIRE LOADS
XP1 iref vss cparasitic c=5f
XP2 mirror vss cparasitic c=10f ; gate of 25 long devices
XP3 vbt vss cparasitic c=10f ; long route to the four filter cells
XP4 vbb vss cparasitic c=10f ; long route to the buffer
XP5 fixed vss cparasitic c=2f
XP6 copy vss cparasitic c=2f

.ends bias
