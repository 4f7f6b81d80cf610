* operating point of the hand-sized OTA, for doc/hand_sizing.rst (make hand)
.param vdd=1.62 ib=1n
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/sky130/sym_cascode_ota.subckt.spice
.option gmin=1e-15 abstol=1e-15
.temp 27
vdd vdd 0 {vdd}
ib vdd ibias {ib}
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
vout out 0 {vdd/2}
xdut vdd 0 inp inn out ibias sym_cascode_ota
.control
set num_threads=1
op
print v(xdut.tail) v(xdut.d1) v(xdut.s1) v(xdut.s3) v(xdut.n4) v(xdut.n5) v(xdut.tc) v(xdut.vcp) v(xdut.vcn)
print @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
print @m.xdut.xmp3.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xmp3c.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xmp3c.msky130_fd_pr__pfet_01v8[gds]
print @m.xdut.xmn5.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xmn5c.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xmn5c.msky130_fd_pr__nfet_01v8[gds]
print @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmp3.msky130_fd_pr__pfet_01v8[vds]
.endc
.end
