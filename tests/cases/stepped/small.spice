** small cell for the stepped gate sources: M1 of four fingers by m, M2 as two repeated instances, M20 a different device
.subckt small VDD VSS INP INN OUT IBIAS
XM1 VDD INP IBIAS VSS sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' mult=4 m=4
XM2[1] VDD INN IBIAS VSS sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 m=2
XM2[0] VDD INN IBIAS VSS sky130_fd_pr__nfet_01v8
+ L=8 W=2 nf=1 m=2
XM20 VDD INN IBIAS VSS sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 m=1
XMP1 VSS INP VDD VDD sky130_fd_pr__pfet_01v8 L=16 W=4 nf=2 m=1
Rbias IBIAS VSS 100meg
Rout VDD OUT 1G
.ends
.end
