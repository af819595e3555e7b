.subckt buffer vdd vss inp inn out vbb pd

* TAIL CURRENT
XMT1 tail vbbf vdd vdd sg13_hv_pmos w=4u l=2u  ; bias unit, 1 uA
XMT2 tail vbbf vdd vdd sg13_hv_pmos w=4u l=2u
XMT3 tail vbbf vdd vdd sg13_hv_pmos w=4u l=2u
XMT4 tail vbbf vdd vdd sg13_hv_pmos w=4u l=2u

* INPUT PAIR
* inn sits on the diode side, so the stage is non-inverting from inp to out.
XM1 mirror inn tail tail sg13_hv_pmos w=64u l=4u ng=8  ; 256 um2, W/L of 16 for gm near 30 uS, which also divides the mirror's share
XM2 first inp tail tail sg13_hv_pmos w=64u l=4u ng=8  ; same as XM1

* MIRROR LOAD
* The degeneration cuts the mirror's current mismatch by 1 + gm Rs (about 5) without a larger gate,
* which would bring the mirror pole down beside the unity-gain frequency.
* A wide device near weak inversion keeps Vgs plus the 0.22 V drop at the gate voltage of XM6.
XM3 mirror mirror source3 vss sg13_hv_nmos w=16u l=1.3u ng=2  ; 21 um2, gm near 40 uS
XM4 first mirror source4 vss sg13_hv_nmos w=16u l=1.3u ng=2  ; same as XM3
XRS3 source3 vss vss rppd w=1u l=84u b=4  ; about 110 kOhm
XRS4 source4 vss vss rppd w=1u l=84u b=4  ; same as XRS3

* SECOND STAGE
XM6 out first vss vss sg13_hv_nmos w=2.15u l=1u  ; 10 uA, short for low gate load
XML1 out vbbf vdd vdd sg13_hv_pmos w=4u l=2u  ; ten bias units, 10 uA
XML2 out vbbf vdd vdd sg13_hv_pmos w=4u l=2u
XML3 out vbbf vdd vdd sg13_hv_pmos w=4u l=2u
XML4 out vbbf vdd vdd sg13_hv_pmos w=4u l=2u
XML5 out vbbf vdd vdd sg13_hv_pmos w=4u l=2u
XML6 out vbbf vdd vdd sg13_hv_pmos w=4u l=2u
XML7 out vbbf vdd vdd sg13_hv_pmos w=4u l=2u
XML8 out vbbf vdd vdd sg13_hv_pmos w=4u l=2u
XML9 out vbbf vdd vdd sg13_hv_pmos w=4u l=2u
XML10 out vbbf vdd vdd sg13_hv_pmos w=4u l=2u

* BIAS FILTER
* Above a few hundred kHz the long vbb line no longer follows vdd, and the load's current then
* carries the supply into out. The gates are fed through a low-pass whose capacitor returns to
* vdd, so they follow vdd at high frequency. The resistor is drawn over an n-well on vdd,
* because its body capacitance to the substrate would cost 4 dB of rejection at 1 MHz.
XRF vbb vbbf vdd rppd w=0.5u l=96u b=3  ; about 200 kOhm
XCF vbbf vdd cap_cmim w=51.6u l=51.6u  ; 4 pF, corner near 200 kHz

* POWER-DOWN
XMPD first pd vss vss sg13_hv_nmos w=0.3u l=0.45u ; second stage off, so vout is left high impedance

* COMPENSATION
* About 23 kOhm, 1.5 times 1/gm of XM6. Above 1/gm6 the zero buys phase into 2 pF,
* but the loop gain flattens near gm1 (Rz - 1/gm6) above the unity-gain point and
* the gain margin shrinks; the larger gm1 of the pair needs the lower Rz.
XRZ1 first zero_mid vss rppd w=1u l=45u b=0  ; half of the nulling resistor
XRZ2 zero_mid zero vss rppd w=1u l=45u b=0
XCC zero out cap_cmim w=36u l=36u  ; 1.94 pF, GBW near 2.3 MHz at tt

.ends buffer
