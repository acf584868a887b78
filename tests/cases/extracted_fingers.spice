* two-finger pair and a cap, as Magic writes them
.subckt pair vdd vss a b
X0 a b vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.2p ps=1.2u w=2u l=0.18u pre_layout=0
X1 vss b a vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.38p ps=2.38u w=2u l=0.18u pre_layout=0
X2 b a vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.2p ps=1.2u w=2u l=0.18u pre_layout=0
X3 a vdd vdd vdd sg13_lv_pmos ad=0.4p pd=2.5u as=0.4p ps=2.5u w=1u l=0.13u pre_layout=0 rfmode=1
X4 a vss cap_cmim l=8.17u w=8.17u
Cw0 a b 1.5e-15
Cw1 b a 0.5f
Cw2 a vss 2e-15
.ends
