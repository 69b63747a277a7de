* merge_fingers, written as Magic writes its fingers
.subckt merge_fingers a b c vdd vss
X0 a b vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 vss b vss vss sg13_lv_nmos ad=2.04p pd=12.68u as=0.0p ps=0u w=6u l=0.5u pre_layout=0
X2 c b vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X3 a b vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X4 vdd b c vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
+ pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=2.04p pd=12.68u as=0.19141n ps=1.72428m w=6u l=0.5u pre_layout=0
X6 c b vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X7 a b vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X8 c b vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X9 a c vss rppd l=10u w=1u b=0
X10 vdd vdd vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.80467n ps=6.30524m w=2u l=16u pre_layout=0
Rfloat0 net_12_3 0 1e15
C0 a vss 1.52e-15
C1 a b 2.1e-16
C2 net_12_3 vss 3.3e-17
.ends merge_fingers
