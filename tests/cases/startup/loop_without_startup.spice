* Deliberate test case: a self-biased bias loop with no start-up path, in the OTA's pins and node names.
* An sg13_hv_nmos diode (vcn) and a degenerated mirror of four, and an sg13_lv_pmos mirror (vcp), as the
* plan's review describes (R19). Its zero-current state is a DC solution as good as its working one.
.subckt sym_cascode_ota VDD VSS INP INN OUT IBIAS
xdiode vcn vcn VSS VSS sg13_hv_nmos w=1u l=10u ng=1 m=1
xfour vcp vcn degenerate VSS sg13_hv_nmos w=1u l=10u ng=1 m=4
xresistor degenerate VDD VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1 m=1
xpdiode vcp vcp VDD VDD sg13_lv_pmos w=1u l=10u ng=1 m=1
xpcopy vcn vcp VDD VDD sg13_lv_pmos w=1u l=10u ng=1 m=1
* The other probed nodes, each a copy of the loop's current into a diode
xd1 d1 vcp VDD VDD sg13_lv_pmos w=1u l=10u ng=1 m=1
xd1load d1 d1 VSS VSS sg13_hv_nmos w=1u l=10u ng=1 m=1
xd2 d2 vcp VDD VDD sg13_lv_pmos w=1u l=10u ng=1 m=1
xd2load d2 d2 VSS VSS sg13_hv_nmos w=1u l=10u ng=1 m=1
xd4 d4 vcp VDD VDD sg13_lv_pmos w=1u l=10u ng=1 m=1
xd4load d4 d4 VSS VSS sg13_hv_nmos w=1u l=10u ng=1 m=1
xtail tail vcn VSS VSS sg13_hv_nmos w=1u l=10u ng=1 m=1
xtailload tail tail VDD VDD sg13_lv_pmos w=1u l=10u ng=1 m=1
xbias IBIAS IBIAS VSS VSS sg13_hv_nmos w=1u l=10u ng=1 m=1
.ends
