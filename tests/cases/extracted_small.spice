* small, extracted by Magic
.subckt small in out vdd vss
X0 out g vdd vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=2u l=1u pre_layout=0
X1 vdd g out vdd sg13_lv_pmos ad=2p pd=8u as=1p ps=4u w=2u l=1u pre_layout=0
X2 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X3 in n1 vss rhigh l=10u w=0.5u
X4 n1 n2 vss rhigh l=10u w=0.5u
X5 n2 n3 vss rhigh l=10u w=0.5u
X6 n3 n4 vss rhigh l=10u w=0.5u
X7 n4 n5 vss rhigh l=10u w=0.5u
X8 n5 out vss rhigh l=10u w=0.5u
X9 vss vss vss rhigh l=10u w=0.5u
X10 out vss cap_cmim l=7u w=7u
Cw0 n1 vss 1f
Cw1 n2 vss 1f
Cw2 n3 vss 1f
Cw3 n4 vss 1f
Cw4 n5 vss 1f
Cw5 n2 g 2f
Cw6 float vss 3f
Cw7 float n3 1f
Rfloat0 float 0 1e15
.ends small
