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
C {devices/isource.sym} -100 -300 0 0 {name=Ibias value=\{ib_min\}}
C {devices/lab_pin.sym} -100 -330 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 -270 0 0 {name=l12 sig_type=std_logic lab=ibias_feed}
C {devices/vsource.sym} 50 -300 0 0 {name=Vmeas_ibias value=0}
C {devices/lab_pin.sym} 50 -330 0 0 {name=l13 sig_type=std_logic lab=ibias_feed}
C {devices/lab_pin.sym} 50 -270 0 0 {name=l14 sig_type=std_logic lab=ibias_dut}
C {devices/vsource.sym} 250 100 0 0 {name=Vout value=\{vdd/2\}}
C {devices/lab_pin.sym} 250 70 0 0 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 250 130 0 0 {name=l20 sig_type=std_logic lab=0}
C {devices/vsource.sym} -600 100 0 0 {name=Vcm value=\{vdd/2\}}
C {devices/vsource.sym} -600 250 0 0 {name=Vd value=0}
C {devices/vcvs.sym} -400 100 0 0 {name=Einp value=0.5}
C {devices/vcvs.sym} -250 100 0 0 {name=Einn value=-0.5}
C {devices/lab_pin.sym} -600 70 0 0 {name=l31 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -600 130 0 0 {name=l32 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -600 220 0 0 {name=l33 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} -600 280 0 0 {name=l34 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -400 70 0 0 {name=l35 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -400 130 0 0 {name=l36 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -440 80 0 0 {name=l37 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} -440 120 0 0 {name=l38 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -250 70 0 0 {name=l39 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -250 130 0 0 {name=l40 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -290 80 0 0 {name=l41 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} -290 120 0 0 {name=l42 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 400 -300 0 0 {name=control only_toplevel=false value="
.param vdd=1.8 ib_min=1n
.control
* One mismatch sample for every binding row: the circuit is only altered
* between analyses, so the sample holds throughout. Every op, ac and first
* dc point starts ngspice's Newton iteration from its own initial guess, so
* the offset reuses Iout at Vd = 0 from the first sweep and Gm at 1 nA from
* the Gm loop rather than solving those points again.

let lowest = @ibias[dc]

* asymmetry at 1 nA, swept upward and then downward; three points a sweep
alter ibias dc = 1n
dc vd -50m 50m 50m
meas dc iout_up_p50 find i(vout) at=0.05
meas dc iout_up_m50 find i(vout) at=-0.05
meas dc iout_zero find i(vout) at=0
set iout_zero = \\"$&iout_zero\\"
dc vd 50m -50m -50m
meas dc iout_down_p50 find i(vout) at=0.05
meas dc iout_down_m50 find i(vout) at=-0.05
let ib_used = @ibias[dc]
print ib_used

* Gm and gain at ib_min, then each listed current above it, from one
* analysis each: Vd drives in phase and OUT in quadrature, as in the ac bench
let floor = lowest * 1.000001
set currents = ( $&lowest )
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
  alter vd ac = 1
  alter vout ac = 1
  alter vout acphase = 90
  ac lin 1 1u 1u
  let ib_now = @ibias[dc]
  let gm = real(i(vout))
  echo \\"ib_$step = $&ib_now\\"
  echo \\"gm_$step = $&gm\\"
  if abs(ib_now / 1n - 1) < 1u
    set chord = \\"$&gm\\"
  end
  let gain = 20 * log10(abs(gm) / abs(imag(i(vout))))
  echo \\"gain_db_$step = $&gain\\"
end

* offset at 1 nA: two chord steps on Vd with the Gm at Vd = 0; values
* pass between analyses as variables, since each analysis has its own plot
alter ibias dc = 1n
let first = -$iout_zero / $chord
set first = \\"$&first\\"
alter vd dc = $first
op
let second = $first - i(vout) / $chord
set second = \\"$&second\\"
alter vd dc = $second
op
let residual = abs(i(vout) / $chord)
if residual < 1u
  let offset_mv = $second * 1000
  print offset_mv
else
  echo \\"offset: Iout left after two steps is worth $&residual V\\"
end
alter vd dc = 0

* quiescent current at 10 nA
alter ibias dc = 10n
op
let iq_over_ib = (i(vmeas_vdd) + i(vmeas_ibias)) / @ibias[dc]
print iq_over_ib
.endc
"}
