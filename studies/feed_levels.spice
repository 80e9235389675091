* cdtwa bias levels: the cells' emitters and the mirror's headroom
* ==============================================================================
* feed_levels.spice  --  operating point of the feed-rule study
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
let ve1_mv = v(xdut.xrow.e1)*1e3
let ve4_mv = v(xdut.xrow.e4)*1e3
let vx1_v = v(xdut.xrow.x1)
let vb_v = v(xdut.xrow.vb)
let vg_v = v(xdut.xrow.xmirror_vg)
let idd_ma = -i(vsup)*1e3
print ve1_mv ve4_mv vx1_v vb_v vg_v idd_ma
.endc

.end
