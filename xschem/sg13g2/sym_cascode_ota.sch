v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascoded symmetric OTA on IHP SG13G2 (thesis section 3.3), hand-sized, B = 1/2; see doc/sg13g2_topology.rst. Written by python3 -m pongm schematic --kit ihp-sg13g2 from pongm/topology.py (SG13G2_HAND); do not edit by hand.} 0 -280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1_1
l=2u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=m1_1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M1_2
l=2u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=m1_1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2_1
l=2u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l11 sig_type=std_logic lab=m2_1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M2_2
l=2u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 90 0 1 {name=l13 sig_type=std_logic lab=m2_1}
C {devices/lab_pin.sym} 180 120 0 0 {name=l14 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 220 150 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 120 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MR
l=10u
w=1u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 420 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MRC
l=1u
w=4u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l21 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 620 30 0 1 {name=l23 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 620 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MT
l=10u
w=1u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l25 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 820 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MTC
l=1u
w=4u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 0 0 0 {name=l30 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l31 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN4_1
l=10u
w=1u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l33 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l35 sig_type=std_logic lab=mn4_1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 120 0 0 {name=MN4_2
l=10u
w=1u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l37 sig_type=std_logic lab=mn4_1}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l38 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l39 sig_type=std_logic lab=mn4_2}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 240 0 0 {name=MN4_3
l=10u
w=1u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l41 sig_type=std_logic lab=mn4_2}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l42 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l43 sig_type=std_logic lab=mn4_3}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 360 0 0 {name=MN4_4
l=10u
w=1u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l45 sig_type=std_logic lab=mn4_3}
C {devices/lab_pin.sym} 1180 360 0 0 {name=l46 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 360 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MN4C
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l49 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l50 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l51 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN5_1
l=10u
w=1u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l53 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l54 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l55 sig_type=std_logic lab=mn5_1}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 120 0 0 {name=MN5_2
l=10u
w=1u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 90 0 1 {name=l57 sig_type=std_logic lab=mn5_1}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l58 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l59 sig_type=std_logic lab=mn5_2}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 240 0 0 {name=MN5_3
l=10u
w=1u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l61 sig_type=std_logic lab=mn5_2}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l62 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l63 sig_type=std_logic lab=mn5_3}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 360 0 0 {name=MN5_4
l=10u
w=1u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l65 sig_type=std_logic lab=mn5_3}
C {devices/lab_pin.sym} 1580 360 0 0 {name=l66 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 360 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MN5C
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l69 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l70 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l71 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MB1_1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l73 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l74 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l75 sig_type=std_logic lab=mb1_1}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 120 0 0 {name=MB1_2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 90 0 1 {name=l77 sig_type=std_logic lab=mb1_1}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l78 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MBN_1
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l81 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l82 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l83 sig_type=std_logic lab=mbn_1}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 120 0 0 {name=MBN_2
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 90 0 1 {name=l85 sig_type=std_logic lab=mbn_1}
C {devices/lab_pin.sym} 2180 120 0 0 {name=l86 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2220 150 0 1 {name=l87 sig_type=std_logic lab=mbn_2}
C {devices/lab_pin.sym} 2220 120 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 240 0 0 {name=MBN_3
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 210 0 1 {name=l89 sig_type=std_logic lab=mbn_2}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l90 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l91 sig_type=std_logic lab=mbn_3}
C {devices/lab_pin.sym} 2220 240 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 360 0 0 {name=MBN_4
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l93 sig_type=std_logic lab=mbn_3}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l94 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2220 390 0 1 {name=l95 sig_type=std_logic lab=mbn_4}
C {devices/lab_pin.sym} 2220 360 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 480 0 0 {name=MBN_5
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 450 0 1 {name=l97 sig_type=std_logic lab=mbn_4}
C {devices/lab_pin.sym} 2180 480 0 0 {name=l98 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2220 510 0 1 {name=l99 sig_type=std_logic lab=mbn_5}
C {devices/lab_pin.sym} 2220 480 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 600 0 0 {name=MBN_6
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l101 sig_type=std_logic lab=mbn_5}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l102 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l103 sig_type=std_logic lab=mbn_6}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 720 0 0 {name=MBN_7
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 690 0 1 {name=l105 sig_type=std_logic lab=mbn_6}
C {devices/lab_pin.sym} 2180 720 0 0 {name=l106 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2220 750 0 1 {name=l107 sig_type=std_logic lab=mbn_7}
C {devices/lab_pin.sym} 2220 720 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 840 0 0 {name=MBN_8
l=20u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 810 0 1 {name=l109 sig_type=std_logic lab=mbn_7}
C {devices/lab_pin.sym} 2180 840 0 0 {name=l110 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2220 870 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 840 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP1_1
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l113 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l114 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l115 sig_type=std_logic lab=mp1_1}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 120 0 0 {name=MP1_2
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l117 sig_type=std_logic lab=mp1_1}
C {devices/lab_pin.sym} 2380 120 0 0 {name=l118 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2420 90 0 1 {name=l119 sig_type=std_logic lab=mp1_2}
C {devices/lab_pin.sym} 2420 120 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 240 0 0 {name=MP1_3
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l121 sig_type=std_logic lab=mp1_2}
C {devices/lab_pin.sym} 2380 240 0 0 {name=l122 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2420 210 0 1 {name=l123 sig_type=std_logic lab=mp1_3}
C {devices/lab_pin.sym} 2420 240 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 360 0 0 {name=MP1_4
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 390 0 1 {name=l125 sig_type=std_logic lab=mp1_3}
C {devices/lab_pin.sym} 2380 360 0 0 {name=l126 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l127 sig_type=std_logic lab=mp1_4}
C {devices/lab_pin.sym} 2420 360 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 480 0 0 {name=MP1_5
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 510 0 1 {name=l129 sig_type=std_logic lab=mp1_4}
C {devices/lab_pin.sym} 2380 480 0 0 {name=l130 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2420 450 0 1 {name=l131 sig_type=std_logic lab=mp1_5}
C {devices/lab_pin.sym} 2420 480 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MP1_6
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l133 sig_type=std_logic lab=mp1_5}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l134 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l135 sig_type=std_logic lab=mp1_6}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 720 0 0 {name=MP1_7
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l137 sig_type=std_logic lab=mp1_6}
C {devices/lab_pin.sym} 2380 720 0 0 {name=l138 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2420 690 0 1 {name=l139 sig_type=std_logic lab=mp1_7}
C {devices/lab_pin.sym} 2420 720 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 840 0 0 {name=MP1_8
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l141 sig_type=std_logic lab=mp1_7}
C {devices/lab_pin.sym} 2380 840 0 0 {name=l142 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2420 810 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 840 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MP1C
l=1u
w=0.15u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
as=0.1005p
ad=0.1005p
ps=1.34u
pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l145 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l146 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l147 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MP2_1
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l149 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l150 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l151 sig_type=std_logic lab=mp2_1}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 120 0 0 {name=MP2_2
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l153 sig_type=std_logic lab=mp2_1}
C {devices/lab_pin.sym} 2780 120 0 0 {name=l154 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2820 90 0 1 {name=l155 sig_type=std_logic lab=mp2_2}
C {devices/lab_pin.sym} 2820 120 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 240 0 0 {name=MP2_3
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l157 sig_type=std_logic lab=mp2_2}
C {devices/lab_pin.sym} 2780 240 0 0 {name=l158 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2820 210 0 1 {name=l159 sig_type=std_logic lab=mp2_3}
C {devices/lab_pin.sym} 2820 240 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 360 0 0 {name=MP2_4
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 390 0 1 {name=l161 sig_type=std_logic lab=mp2_3}
C {devices/lab_pin.sym} 2780 360 0 0 {name=l162 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l163 sig_type=std_logic lab=mp2_4}
C {devices/lab_pin.sym} 2820 360 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 480 0 0 {name=MP2_5
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 510 0 1 {name=l165 sig_type=std_logic lab=mp2_4}
C {devices/lab_pin.sym} 2780 480 0 0 {name=l166 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2820 450 0 1 {name=l167 sig_type=std_logic lab=mp2_5}
C {devices/lab_pin.sym} 2820 480 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MP2_6
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l169 sig_type=std_logic lab=mp2_5}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l170 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l171 sig_type=std_logic lab=mp2_6}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 720 0 0 {name=MP2_7
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 750 0 1 {name=l173 sig_type=std_logic lab=mp2_6}
C {devices/lab_pin.sym} 2780 720 0 0 {name=l174 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2820 690 0 1 {name=l175 sig_type=std_logic lab=mp2_7}
C {devices/lab_pin.sym} 2820 720 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 840 0 0 {name=MP2_8
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l177 sig_type=std_logic lab=mp2_7}
C {devices/lab_pin.sym} 2780 840 0 0 {name=l178 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2820 810 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 840 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MP2C
l=1u
w=0.15u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
as=0.1005p
ad=0.1005p
ps=1.34u
pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l181 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l182 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l183 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MP3_1
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l185 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l186 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l187 sig_type=std_logic lab=mp3_1}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 120 0 0 {name=MP3_2
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 150 0 1 {name=l189 sig_type=std_logic lab=mp3_1}
C {devices/lab_pin.sym} 3180 120 0 0 {name=l190 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3220 90 0 1 {name=l191 sig_type=std_logic lab=mp3_2}
C {devices/lab_pin.sym} 3220 120 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 240 0 0 {name=MP3_3
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 270 0 1 {name=l193 sig_type=std_logic lab=mp3_2}
C {devices/lab_pin.sym} 3180 240 0 0 {name=l194 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3220 210 0 1 {name=l195 sig_type=std_logic lab=mp3_3}
C {devices/lab_pin.sym} 3220 240 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 360 0 0 {name=MP3_4
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 390 0 1 {name=l197 sig_type=std_logic lab=mp3_3}
C {devices/lab_pin.sym} 3180 360 0 0 {name=l198 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3220 330 0 1 {name=l199 sig_type=std_logic lab=mp3_4}
C {devices/lab_pin.sym} 3220 360 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 480 0 0 {name=MP3_5
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 510 0 1 {name=l201 sig_type=std_logic lab=mp3_4}
C {devices/lab_pin.sym} 3180 480 0 0 {name=l202 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3220 450 0 1 {name=l203 sig_type=std_logic lab=mp3_5}
C {devices/lab_pin.sym} 3220 480 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 600 0 0 {name=MP3_6
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l205 sig_type=std_logic lab=mp3_5}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l206 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l207 sig_type=std_logic lab=mp3_6}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 720 0 0 {name=MP3_7
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 750 0 1 {name=l209 sig_type=std_logic lab=mp3_6}
C {devices/lab_pin.sym} 3180 720 0 0 {name=l210 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3220 690 0 1 {name=l211 sig_type=std_logic lab=mp3_7}
C {devices/lab_pin.sym} 3220 720 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 840 0 0 {name=MP3_8
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 870 0 1 {name=l213 sig_type=std_logic lab=mp3_7}
C {devices/lab_pin.sym} 3180 840 0 0 {name=l214 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3220 810 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 840 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=MP3C
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.1005p
ad=0.1005p
ps=1.34u
pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 3420 30 0 1 {name=l217 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l218 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l219 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MP4_1
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l221 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l222 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l223 sig_type=std_logic lab=mp4_1}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 120 0 0 {name=MP4_2
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 150 0 1 {name=l225 sig_type=std_logic lab=mp4_1}
C {devices/lab_pin.sym} 3580 120 0 0 {name=l226 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3620 90 0 1 {name=l227 sig_type=std_logic lab=mp4_2}
C {devices/lab_pin.sym} 3620 120 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 240 0 0 {name=MP4_3
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 270 0 1 {name=l229 sig_type=std_logic lab=mp4_2}
C {devices/lab_pin.sym} 3580 240 0 0 {name=l230 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3620 210 0 1 {name=l231 sig_type=std_logic lab=mp4_3}
C {devices/lab_pin.sym} 3620 240 0 1 {name=l232 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 360 0 0 {name=MP4_4
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 390 0 1 {name=l233 sig_type=std_logic lab=mp4_3}
C {devices/lab_pin.sym} 3580 360 0 0 {name=l234 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3620 330 0 1 {name=l235 sig_type=std_logic lab=mp4_4}
C {devices/lab_pin.sym} 3620 360 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 480 0 0 {name=MP4_5
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 510 0 1 {name=l237 sig_type=std_logic lab=mp4_4}
C {devices/lab_pin.sym} 3580 480 0 0 {name=l238 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3620 450 0 1 {name=l239 sig_type=std_logic lab=mp4_5}
C {devices/lab_pin.sym} 3620 480 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 600 0 0 {name=MP4_6
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l241 sig_type=std_logic lab=mp4_5}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l242 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3620 570 0 1 {name=l243 sig_type=std_logic lab=mp4_6}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 720 0 0 {name=MP4_7
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 750 0 1 {name=l245 sig_type=std_logic lab=mp4_6}
C {devices/lab_pin.sym} 3580 720 0 0 {name=l246 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3620 690 0 1 {name=l247 sig_type=std_logic lab=mp4_7}
C {devices/lab_pin.sym} 3620 720 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 840 0 0 {name=MP4_8
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 870 0 1 {name=l249 sig_type=std_logic lab=mp4_7}
C {devices/lab_pin.sym} 3580 840 0 0 {name=l250 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3620 810 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 840 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=MP4C
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.1005p
ad=0.1005p
ps=1.34u
pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 3820 30 0 1 {name=l253 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l254 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 3820 -30 0 1 {name=l255 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 3820 0 0 1 {name=l256 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MBP_1
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l257 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l258 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l259 sig_type=std_logic lab=mbp_1}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l260 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 120 0 0 {name=MBP_2
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 150 0 1 {name=l261 sig_type=std_logic lab=mbp_1}
C {devices/lab_pin.sym} 3980 120 0 0 {name=l262 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4020 90 0 1 {name=l263 sig_type=std_logic lab=mbp_2}
C {devices/lab_pin.sym} 4020 120 0 1 {name=l264 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 240 0 0 {name=MBP_3
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 270 0 1 {name=l265 sig_type=std_logic lab=mbp_2}
C {devices/lab_pin.sym} 3980 240 0 0 {name=l266 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4020 210 0 1 {name=l267 sig_type=std_logic lab=mbp_3}
C {devices/lab_pin.sym} 4020 240 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 360 0 0 {name=MBP_4
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 390 0 1 {name=l269 sig_type=std_logic lab=mbp_3}
C {devices/lab_pin.sym} 3980 360 0 0 {name=l270 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4020 330 0 1 {name=l271 sig_type=std_logic lab=mbp_4}
C {devices/lab_pin.sym} 4020 360 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 480 0 0 {name=MBP_5
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 510 0 1 {name=l273 sig_type=std_logic lab=mbp_4}
C {devices/lab_pin.sym} 3980 480 0 0 {name=l274 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4020 450 0 1 {name=l275 sig_type=std_logic lab=mbp_5}
C {devices/lab_pin.sym} 4020 480 0 1 {name=l276 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 600 0 0 {name=MBP_6
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 630 0 1 {name=l277 sig_type=std_logic lab=mbp_5}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l278 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4020 570 0 1 {name=l279 sig_type=std_logic lab=mbp_6}
C {devices/lab_pin.sym} 4020 600 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 720 0 0 {name=MBP_7
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 750 0 1 {name=l281 sig_type=std_logic lab=mbp_6}
C {devices/lab_pin.sym} 3980 720 0 0 {name=l282 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4020 690 0 1 {name=l283 sig_type=std_logic lab=mbp_7}
C {devices/lab_pin.sym} 4020 720 0 1 {name=l284 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 840 0 0 {name=MBP_8
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 870 0 1 {name=l285 sig_type=std_logic lab=mbp_7}
C {devices/lab_pin.sym} 3980 840 0 0 {name=l286 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4020 810 0 1 {name=l287 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4020 840 0 1 {name=l288 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MBQ_1
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l289 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l290 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l291 sig_type=std_logic lab=mbq_1}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l292 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 120 0 0 {name=MBQ_2
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 150 0 1 {name=l293 sig_type=std_logic lab=mbq_1}
C {devices/lab_pin.sym} 4180 120 0 0 {name=l294 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4220 90 0 1 {name=l295 sig_type=std_logic lab=mbq_2}
C {devices/lab_pin.sym} 4220 120 0 1 {name=l296 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 240 0 0 {name=MBQ_3
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 270 0 1 {name=l297 sig_type=std_logic lab=mbq_2}
C {devices/lab_pin.sym} 4180 240 0 0 {name=l298 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4220 210 0 1 {name=l299 sig_type=std_logic lab=mbq_3}
C {devices/lab_pin.sym} 4220 240 0 1 {name=l300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 360 0 0 {name=MBQ_4
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 390 0 1 {name=l301 sig_type=std_logic lab=mbq_3}
C {devices/lab_pin.sym} 4180 360 0 0 {name=l302 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4220 330 0 1 {name=l303 sig_type=std_logic lab=mbq_4}
C {devices/lab_pin.sym} 4220 360 0 1 {name=l304 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 480 0 0 {name=MBQ_5
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 510 0 1 {name=l305 sig_type=std_logic lab=mbq_4}
C {devices/lab_pin.sym} 4180 480 0 0 {name=l306 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4220 450 0 1 {name=l307 sig_type=std_logic lab=mbq_5}
C {devices/lab_pin.sym} 4220 480 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 600 0 0 {name=MBQ_6
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 630 0 1 {name=l309 sig_type=std_logic lab=mbq_5}
C {devices/lab_pin.sym} 4180 600 0 0 {name=l310 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4220 570 0 1 {name=l311 sig_type=std_logic lab=mbq_6}
C {devices/lab_pin.sym} 4220 600 0 1 {name=l312 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 720 0 0 {name=MBQ_7
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 750 0 1 {name=l313 sig_type=std_logic lab=mbq_6}
C {devices/lab_pin.sym} 4180 720 0 0 {name=l314 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4220 690 0 1 {name=l315 sig_type=std_logic lab=mbq_7}
C {devices/lab_pin.sym} 4220 720 0 1 {name=l316 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 840 0 0 {name=MBQ_8
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 870 0 1 {name=l317 sig_type=std_logic lab=mbq_7}
C {devices/lab_pin.sym} 4180 840 0 0 {name=l318 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4220 810 0 1 {name=l319 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4220 840 0 1 {name=l320 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=IBIAS}
