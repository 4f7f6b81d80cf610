* pair, extracted by Magic
.subckt pair VDD VSS INP OUT
Rw0 d1 d1__a_n8195_10007t1 12.5
Rw1 d1 d1__a_n8195_10007t3 14.1
Cw0 d1__a_n8195_10007t1 VSS 1.2e-16
Cw1 OUT__label3xt1 d1__a_n8195_10007t8 3.4e-17
.ends pair
