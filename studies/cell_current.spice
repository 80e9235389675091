* cdtwa cell currents of one mismatch sample
* ==============================================================================
* cell_current.spice  --  each CE's collector current and the reference's
* ==============================================================================

.include ../hw/cdtwa.spice
.include ../hw/application.spice
.param vdd=2.5

* supply through its lead
vsup    sup   0     {vdd}
llead   sup   lead  1n
rlead   lead  vcc   0.2

* amplifier and its application parts between the terminations
xdut    in    out   vcc  0  term back vcol  cdtwa
xapp    rfin  outx  sup  0  in out term back vcol  application
rsrc    rfin  0     50
rload   outx  0     50

.control
op
let ic1_ma = @q.xdut.xrow.xcell1.xq1.qnpn13g2[ic]*1e3
let ic2_ma = @q.xdut.xrow.xcell2.xq1.qnpn13g2[ic]*1e3
let ic3_ma = @q.xdut.xrow.xcell3.xq1.qnpn13g2[ic]*1e3
let ic4_ma = @q.xdut.xrow.xcell4.xq1.qnpn13g2[ic]*1e3
let iref_ma = @q.xdut.xrow.xmirror.xq1.qnpn13g2[ic]*1e3
print ic1_ma ic2_ma ic3_ma ic4_ma iref_ma
.endc

.end
