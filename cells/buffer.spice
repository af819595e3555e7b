.subckt buffer vdd vss inp inn out vbb pd

* TAIL CURRENT
XMT1 tail vbb vdd vdd sg13_hv_pmos w=4u l=2u  ; bias unit, 1 uA
XMT2 tail vbb vdd vdd sg13_hv_pmos w=4u l=2u
XMT3 tail vbb vdd vdd sg13_hv_pmos w=4u l=2u
XMT4 tail vbb vdd vdd sg13_hv_pmos w=4u l=2u

* INPUT PAIR
* inn sits on the diode side, so the stage is non-inverting from inp to out.
XM1 mirror inn tail tail sg13_hv_pmos w=32u l=4u ng=4  ; 128 um2 for 0.6 mV sigma, high gm/Id shrinks the mirror's share
XM2 first inp tail tail sg13_hv_pmos w=32u l=4u ng=4  ; same as XM1

* MIRROR LOAD
* The kit's nmos mismatch dominates the offset, so the mirror is kept at low W/L.
XM3 mirror mirror vss vss sg13_hv_nmos w=3u l=7u  ; 21 um2, gm near half of XM1, pole near 14 MHz
XM4 first mirror vss vss sg13_hv_nmos w=3u l=7u  ; same as XM3

* SECOND STAGE
XM6 out first vss vss sg13_hv_nmos w=2.15u l=1u  ; XM3 W/L times 5 for 10 uA, short for low gate load
XML1 out vbb vdd vdd sg13_hv_pmos w=4u l=2u  ; ten bias units, 10 uA
XML2 out vbb vdd vdd sg13_hv_pmos w=4u l=2u
XML3 out vbb vdd vdd sg13_hv_pmos w=4u l=2u
XML4 out vbb vdd vdd sg13_hv_pmos w=4u l=2u
XML5 out vbb vdd vdd sg13_hv_pmos w=4u l=2u
XML6 out vbb vdd vdd sg13_hv_pmos w=4u l=2u
XML7 out vbb vdd vdd sg13_hv_pmos w=4u l=2u
XML8 out vbb vdd vdd sg13_hv_pmos w=4u l=2u
XML9 out vbb vdd vdd sg13_hv_pmos w=4u l=2u
XML10 out vbb vdd vdd sg13_hv_pmos w=4u l=2u

* POWER-DOWN
XMPD first pd vss vss sg13_hv_nmos w=0.3u l=0.45u ; second stage off, so vout is left high impedance

* COMPENSATION
* About 25 kOhm, 1.5 times 1/gm of XM6. Above 1/gm6 the zero buys phase into 2 pF,
* but the loop gain flattens near gm1 (Rz - 1/gm6) above the unity-gain point and
* the gain margin shrinks; twice 1/gm6 left only 11 dB at slow with the switch open.
XRZ1 first zero_mid vss rppd w=1u l=48u b=0  ; half of the nulling resistor
XRZ2 zero_mid zero vss rppd w=1u l=48u b=0
XCC zero out cap_cmim w=30u l=30u  ; 1.33 pF, GBW near 2.6 MHz, phase lost with the smaller Rz

* WIRE LOADS
XP1 tail vss cparasitic c=3f
XP2 mirror vss cparasitic c=3f
XP3 first vss cparasitic c=3f
XP4 zero_mid vss cparasitic c=2f
XP5 zero vss cparasitic c=3f

.ends buffer
