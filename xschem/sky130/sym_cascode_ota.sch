v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascoded symmetric OTA, thesis section 3.3. Sizes written by pongm size (python3 -m pongm size --kit sky130 --gm 8.8n --vdd 1.62 --yield 0.99 --write --jobs 2 --quiet, commit 23fa53d); predictions in designs/sky130/prediction.json.} 0 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=2
L=8
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2
W=2
L=8
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 280 30 0 1 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MR
W=2
L=4
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 540 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MRC
W=2
L=1
nf=1
mult=27
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 800 30 0 1 {name=l14 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MT
W=2
L=4
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MTC
W=2
L=1
nf=1
mult=27
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l22 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN4
W=2
L=16
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 20 230 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MN4C
W=2
L=1
nf=1
mult=8
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 170 0 1 {name=l29 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 280 230 0 1 {name=l30 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 240 200 0 0 {name=l31 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 280 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MN5
W=2
L=16
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 170 0 1 {name=l33 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 540 230 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 200 0 0 {name=l35 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 540 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MN5C
W=2
L=1
nf=1
mult=8
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 170 0 1 {name=l37 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 800 230 0 1 {name=l38 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 760 200 0 0 {name=l39 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 800 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MB1
W=1
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l41 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l43 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MBNA
W=1
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l45 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l46 sig_type=std_logic lab=xbn}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l47 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MBNB
W=1
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 sig_type=std_logic lab=xbn}
C {devices/lab_pin.sym} 20 430 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l51 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=MP1
W=2
L=16
nf=1
mult=4
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 430 0 1 {name=l53 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 280 370 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 400 0 0 {name=l55 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 280 400 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MP1C
W=2
L=1
nf=1
mult=16
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 430 0 1 {name=l57 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 540 370 0 1 {name=l58 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 500 400 0 0 {name=l59 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 540 400 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MP2
W=2
L=16
nf=1
mult=4
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 430 0 1 {name=l61 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 800 370 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 400 0 0 {name=l63 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 800 400 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MP2C
W=2
L=1
nf=1
mult=16
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l65 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l66 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l67 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MP3
W=2
L=16
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l69 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l71 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP3C
W=2
L=1
nf=1
mult=4
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 0 1 {name=l73 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 570 0 1 {name=l74 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} -20 600 0 0 {name=l75 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MP4
W=2
L=16
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 630 0 1 {name=l77 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 280 570 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 600 0 0 {name=l79 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 280 600 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=MP4C
W=2
L=1
nf=1
mult=4
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 630 0 1 {name=l81 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 540 570 0 1 {name=l82 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 500 600 0 0 {name=l83 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 540 600 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=MBPA
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 630 0 1 {name=l85 sig_type=std_logic lab=xbp}
C {devices/lab_pin.sym} 800 570 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 600 0 0 {name=l87 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 800 600 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=MBPB
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l89 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l90 sig_type=std_logic lab=xbp}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l91 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MBQA
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l93 sig_type=std_logic lab=xbq}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l95 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MBQB
W=1
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 830 0 1 {name=l97 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 20 770 0 1 {name=l98 sig_type=std_logic lab=xbq}
C {devices/lab_pin.sym} -20 800 0 0 {name=l99 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 800 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=IBIAS}
