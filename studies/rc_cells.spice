* cdtwa cell currents on the extracted gain_row
* ==============================================================================
* rc_cells.spice  --  each CE's collector current and the reference's, read
* from the devices of the flat extracted row (Magic names them xcellK_xq1)
* ==============================================================================
* The devices' own current, not V(eK)/R_E: with the wiring's resistance the R_E
* foot rises above the ground pin, and that rise would read as current.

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
let ic1_ma = @q.xdut.xrow.xcell1_xq1.qnpn13g2[ic]*1e3
let ic2_ma = @q.xdut.xrow.xcell2_xq1.qnpn13g2[ic]*1e3
let ic3_ma = @q.xdut.xrow.xcell3_xq1.qnpn13g2[ic]*1e3
let ic4_ma = @q.xdut.xrow.xcell4_xq1.qnpn13g2[ic]*1e3
let iref_ma = @q.xdut.xrow.xmirror_xq1.qnpn13g2[ic]*1e3
let idd_ma = -i(vsup)*1e3
print ic1_ma ic2_ma ic3_ma ic4_ma iref_ma idd_ma
.endc

.end
