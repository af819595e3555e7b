* bias
.subckt bias vdd vss iref vbt
XMR mirror mirror vss vss sg13_hv_nmos w=12u l=10u ng=12
XMPT vbt vbt vdd vdd sg13_hv_pmos w=6u l=6u ; tail reference
XP1 iref vss cparasitic c=5f
.ends bias
* core, extracted by Magic
.subckt core vdd vss vin vref vbt n2
X0 xg1_mirror vref xg1_tail xg1_tail sg13_hv_pmos ad=1.425p pd=7.88u as=2.55p ps=15.68u w=7.5u l=10u pre_layout=0
X1 xg1_tail vin n1 xg1_tail sg13_hv_pmos w=7.5u l=10u
+ pre_layout=0
X2 xg1_tail vbt vdd vdd sg13_hv_pmos w=6u l=6u pre_layout=0
X3 xg1_mirror xg1_mirror vss vss sg13_hv_nmos w=0.5u l=10u pre_layout=0
X4 n1 xg1_mirror vss vss sg13_hv_nmos w=0.5u l=10u pre_layout=0
X5 n1 vss cap_cmim l=24.2u w=24.2u
XG2 vdd vss n2 vref n1 vbt transconductor
XG3 vdd vss vref n1 n2 vbt transconductor
.ends core
* transconductor
.subckt transconductor vdd vss inp inn out vbt
XMT tail vbt vdd vdd sg13_hv_pmos w=6u l=6u
XM1 mirror inp tail tail sg13_hv_pmos w=30u ng=4 l=10u
XM2 out inn tail tail sg13_hv_pmos w=30u ng=4 l=10u
XM3 mirror mirror vss vss sg13_hv_nmos w=0.5u l=40u
XM4 out mirror vss vss sg13_hv_nmos w=0.5u l=40u
.ends transconductor
* buffer
.subckt buffer vdd vss inp inn out vbb
XM1 mirror inn tail tail sg13_hv_pmos w=32u l=4u ng=4
XRZ1 first zero vss rppd w=1u l=48u b=0
XCC zero out cap_cmim w=30u l=30u
.ends buffer
