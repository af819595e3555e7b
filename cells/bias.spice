.subckt bias vdd vss iref trim0 trim1 trim2 trim3 pd vbt vbb pdb

* POWER-DOWN LOGIC
XMIP pdb pd vdd vdd sg13_hv_pmos w=0.6u l=0.4u ; pd must be driven, so the inverter draws no static current
XMIN pdb pd vss vss sg13_hv_nmos w=0.3u l=0.45u

* REFERENCE SWITCH
* In power-down the pin is parked at vdd, so the chip's PMOS reference stops conducting,
* and the gate line goes to vss, so every NMOS copy turns off.
XMSN iref pdb cascode vss sg13_hv_nmos w=1u l=0.45u ; transmission gate, under 6 mV at 1 uA with the pin near 1.3 to 1.7 V
XMSP iref pd cascode vdd sg13_hv_pmos w=1u l=0.4u
XMPI iref pdb vdd vdd sg13_hv_pmos w=0.3u l=0.4u ; minimum size, the parked pin carries only leakage
XMGL mirror pd vss vss sg13_hv_nmos w=0.3u l=0.45u

* BIAS LINES OFF
XMPT vbt pdb vdd vdd sg13_hv_pmos w=0.3u l=0.4u ; every tail and the tail reference off
XMPBO vbb pdb vdd vdd sg13_hv_pmos w=0.3u l=0.4u ; buffer tail and load off

* INPUT MIRROR
XMCR cascode cascode mirror vss sg13_hv_nmos w=12u l=2u ng=12 ; diode stack on the pin, so the cascode gate line needs no bias loop
XMR mirror mirror vss vss sg13_hv_nmos w=12u l=10u ng=12 ; 12 fingers of 1u at the units' length set Iu, long L for matching

* VBB BRANCH
XMB copy mirror vss vss sg13_hv_nmos w=11.52u l=10u ng=12 ; 4% short of the input because the buffer copies sit at a larger Vsd than the diode, 0.96u fingers on the 5 nm grid
XMCB vbb cascode copy vss sg13_hv_nmos w=12u l=2u ng=12
XMPB vbb vbb vdd vdd sg13_hv_pmos w=4u l=2u ; buffer unit device

* TRIM DAC FIXED PART
XMF1 fixed mirror vss vss sg13_hv_nmos w=1.13u l=10u ; Iu about 0.094 uA (1.13 iref/12), tune Iu with this width on all 23 units
XMF2 fixed mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMF3 fixed mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMF4 fixed mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMF5 fixed mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMF6 fixed mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMF7 fixed mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMF8 fixed mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMCF vbt cascode fixed vss sg13_hv_nmos w=8u l=2u ng=8 ; one cascode finger per unit keeps Vds equal to the input

* TRIM BIT 0
XMU0 drain0 mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMS0 drain0 trim0 switch0 vss sg13_hv_nmos w=1u l=0.45u ; sits under the cascode, so its drop hardly matters
XMC0 vbt cascode switch0 vss sg13_hv_nmos w=1u l=2u

* TRIM BIT 1
XMU1A drain1 mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMU1B drain1 mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMS1 drain1 trim1 switch1 vss sg13_hv_nmos w=1u l=0.45u
XMC1 vbt cascode switch1 vss sg13_hv_nmos w=2u l=2u ng=2

* TRIM BIT 2
XMU2A drain2 mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMU2B drain2 mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMU2C drain2 mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMU2D drain2 mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMS2 drain2 trim2 switch2 vss sg13_hv_nmos w=2u l=0.45u
XMC2 vbt cascode switch2 vss sg13_hv_nmos w=4u l=2u ng=4

* TRIM BIT 3
XMU3A drain3 mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMU3B drain3 mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMU3C drain3 mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMU3D drain3 mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMU3E drain3 mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMU3F drain3 mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMU3G drain3 mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMU3H drain3 mirror vss vss sg13_hv_nmos w=1.13u l=10u
XMS3 drain3 trim3 switch3 vss sg13_hv_nmos w=4u l=0.45u
XMC3 vbt cascode switch3 vss sg13_hv_nmos w=8u l=2u ng=8

* TAIL REFERENCE
XMPTa vbt vbt vdd vdd sg13_hv_pmos w=6u l=6u ; same two halves as each of the four tails
XMPTb vbt vbt vdd vdd sg13_hv_pmos w=6u l=6u

.ends bias
