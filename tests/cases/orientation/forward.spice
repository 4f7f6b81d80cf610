* pair, extracted by Magic
.subckt pair VDD VSS INP OUT
X0 VSS__label1xt4 VSS__label1xt2 VSS__label1xt3 VSS__label1xt1 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=8
X1 d1__a_n8195_10007t1 INP__label2xt0 tail__a_n3582_5632t2 VSS__label1xt5 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X2 d1__a_n8195_10007t3 INP__label2xt1 tail__a_n3582_5632t4 VSS__label1xt6 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X3 VSS__label1xt9 VSS__label1xt7 VSS__label1xt8 VSS__label1xt1 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=8
X4 d1__a_n8195_10007t5 d1__a_n8195_10007t6 VDD__label0xt1 VDD__label0xt2 sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=16
X5 OUT__label3xt1 d1__a_n8195_10007t8 OUT__label3xt2 VSS__label1xt10 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
Rw0 d1 d1__a_n8195_10007t1 12.5
Rw1 d1 d1__a_n8195_10007t3 14.1
Cw0 d1__a_n8195_10007t1 VSS 1.2e-16
Cw1 OUT__label3xt1 d1__a_n8195_10007t8 3.4e-17
.ends pair
