v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym_cascode_ota.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l1 sig_type=std_logic lab=vdd_dut}
C {devices/lab_pin.sym} 0 100 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -100 40 0 0 {name=l4 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -100 0 0 0 {name=l5 sig_type=std_logic lab=ibias_dut}
C {devices/lab_pin.sym} 100 0 0 1 {name=l6 sig_type=std_logic lab=out}
C {devices/vsource.sym} -400 -300 0 0 {name=Vsupply value=\{vdd\}}
C {devices/lab_pin.sym} -400 -330 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -400 -270 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/vsource.sym} -250 -300 0 0 {name=Vmeas_vdd value=0}
C {devices/lab_pin.sym} -250 -330 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -250 -270 0 0 {name=l10 sig_type=std_logic lab=vdd_dut}
C {devices/isource.sym} -100 -300 0 0 {name=Ibias value=\{ib\}}
C {devices/lab_pin.sym} -100 -330 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 -270 0 0 {name=l12 sig_type=std_logic lab=ibias_feed}
C {devices/vsource.sym} 50 -300 0 0 {name=Vmeas_ibias value=0}
C {devices/lab_pin.sym} 50 -330 0 0 {name=l13 sig_type=std_logic lab=ibias_feed}
C {devices/lab_pin.sym} 50 -270 0 0 {name=l14 sig_type=std_logic lab=ibias_dut}
C {devices/vsource.sym} -400 100 0 0 {name=Vinp value=\{vdd/2\}}
C {devices/lab_pin.sym} -400 70 0 0 {name=l15 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -400 130 0 0 {name=l16 sig_type=std_logic lab=0}
C {devices/vsource.sym} -250 100 0 0 {name=Vinn value=\{vdd/2\}}
C {devices/lab_pin.sym} -250 70 0 0 {name=l17 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -250 130 0 0 {name=l18 sig_type=std_logic lab=0}
C {devices/vsource.sym} 250 100 0 0 {name=Vout value=\{vdd/2\}}
C {devices/lab_pin.sym} 250 70 0 0 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 250 130 0 0 {name=l20 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 400 -300 0 0 {name=control only_toplevel=false value="
.param vdd=1.8 ib=1n
.control
op
let iq_over_ib = (i(vmeas_vdd) + i(vmeas_ibias)) / @ibias[dc]
print iq_over_ib
.endc
"}
