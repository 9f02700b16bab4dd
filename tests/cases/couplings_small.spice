* couplings, extracted by Magic
.subckt couple a b vss
X0 a vss cap_cmim l=7u w=7u
X1 a vss cap_cmim l=7u w=7u
X2 a vss cap_cmim l=5u w=5u
X3 b vss cap_cmim l=7u w=7u
Cw0 a b 0.05f
Cw1 a vss 2f
Cw2 b vss 1f
Cw3 a b 0.5f
.ends couple
