* schematic of the pair in tests/cases/extracted_fingers.spice
.subckt pair vdd vss a b
XMN1 a b vss vss sg13_lv_nmos w=4u l=0.18u ng=2 m=1
XMN2 b a vss vss sg13_lv_nmos w=2u l=0.18u ng=1 m=1
XI0 a vdd vdd vss sg13g2_inv_1
XC a vss cap_cmim w=8.17e-6 l=8.17e-6 m=1
.ends
