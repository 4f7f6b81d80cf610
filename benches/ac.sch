v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sym_cascode_ota.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 100 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -100 40 0 0 {name=l4 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -100 0 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 100 0 0 1 {name=l6 sig_type=std_logic lab=out}
C {devices/vsource.sym} -400 -300 0 0 {name=Vsupply value=\{vdd\}}
C {devices/lab_pin.sym} -400 -330 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -400 -270 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/isource.sym} -250 -300 0 0 {name=Ibias value=\{ib_min\}}
C {devices/lab_pin.sym} -250 -330 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -250 -270 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/vsource.sym} -600 100 0 0 {name=Vcm value=\{vdd/2\}}
C {devices/lab_pin.sym} -600 70 0 0 {name=l11 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -600 130 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/vsource.sym} -600 250 0 0 {name=Vd value="0 ac 0"}
C {devices/lab_pin.sym} -600 220 0 0 {name=l13 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} -600 280 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/vcvs.sym} -400 100 0 0 {name=Einp value=0.5}
C {devices/lab_pin.sym} -400 70 0 0 {name=l15 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -400 130 0 0 {name=l16 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -440 80 0 0 {name=l17 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} -440 120 0 0 {name=l18 sig_type=std_logic lab=0}
C {devices/vcvs.sym} -250 100 0 0 {name=Einn value=-0.5}
C {devices/lab_pin.sym} -250 70 0 0 {name=l19 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -250 130 0 0 {name=l20 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -290 80 0 0 {name=l21 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} -290 120 0 0 {name=l22 sig_type=std_logic lab=0}
C {devices/vsource.sym} 250 100 0 0 {name=Vout value="\{vdd/2\} ac 0"}
C {devices/lab_pin.sym} 250 70 0 0 {name=l23 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 250 130 0 0 {name=l24 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 400 -300 0 0 {name=control only_toplevel=false value="
.param vdd=1.8 ib_min=1n
.control
* ib_min, then each listed current above it
let first = @ibias[dc]
let floor = first * 1.000001
set currents = ( $&first )
foreach listed 1n 2n 5n 10n 20n 50n
  let candidate = $listed
  if candidate > floor
    set currents = ( $currents $listed )
  end
end

set step = 0
foreach current $currents
  let next = $step + 1
  set step = \\"$&next\\"
  alter ibias dc = $current

  * Gm and output conductance from one analysis: Vd drives in phase and
  * OUT in quadrature, so the real part of I(Vout) is Gm and the imaginary
  * part the output conductance. At 1 uHz the phase of Gm through the
  * internal poles (near 1 kHz at 1 nA) adds about 1e-5 of the output
  * conductance to the imaginary part.
  alter vd ac = 1
  alter vout ac = 1
  alter vout acphase = 90
  ac lin 1 1u 1u
  let ib_used = @ibias[dc]
  echo \\"ib_$step = $&ib_used\\"
  let gm = real(i(vout))
  let gout = abs(imag(i(vout)))
  let gain = 20 * log10(abs(gm) / gout)
  echo \\"gain_db_$step = $&gain\\"
  if $step = 1
    set least = \\"$&gain\\"
  end
  if gain < $least
    set least = \\"$&gain\\"
  end
end

let gain_db = $least
print gain_db
.endc
"}
