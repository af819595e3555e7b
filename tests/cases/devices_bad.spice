.subckt bad_cell vdd vss a b
XM1 a a vss vss sg13_hv_nmos w=0.4u l=12u
XM2 b a vss vss sg13_hv_nmos w=0.4u l=0.42u
XM3 b a vdd vdd sg13_hv_pmos w=0.2u l=2u
XM4 b b vdd vdd sg13_hv_pmos w=1u l=1u ng=4
XM5 a b vdd vdd sg13_hv_pmos w=22u l=1u ng=2
XM6 a b vdd vdd sg13_hv_pmos w=4u l=0.40u
.ends
