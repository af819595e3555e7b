.subckt good_cell vdd vss a b
XM1 a a m1 vss sg13_hv_nmos w=0.4u l=10u
XM2 m1 a vss vss sg13_hv_nmos w=0.4u l=10u
XM3 b a vdd vdd sg13_hv_pmos
+ w=8u l=0.4u ng=2
XM4 b b vss vss sg13_hv_nmos w=3u l=0.45u ng=10 ; 0.3 um fingers
XC1 a vss cap_cmim w=27u l=27u
.ends
