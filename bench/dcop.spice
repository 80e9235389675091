* cdtwa operating point: headroom, cell currents and collector feed
* ==============================================================================
* dcop.spice  --  bias figures of the design review at one corner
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

* die temperature in volts, for the PTAT target
btemp   tdie  0     v={temper}

.control
op

* feed headroom
let vb_v = v(xdut.xrow.vb)
let vdd_minus_vb_v = v(vcc) - v(xdut.xrow.vb)
let vcas_v = v(xdut.vcas)
let vc0_v = v(xdut.c0)
print vb_v vdd_minus_vb_v vcas_v vc0_v

* cell currents against 5 mA * T / 300 K
let target_ma = 5*(v(tdie)+273.15)/300
let ic_ma = vector(4)
let ic_ma[0] = @q.xdut.xrow.xcell1.xq1.qnpn13g2[ic]*1e3
let ic_ma[1] = @q.xdut.xrow.xcell2.xq1.qnpn13g2[ic]*1e3
let ic_ma[2] = @q.xdut.xrow.xcell3.xq1.qnpn13g2[ic]*1e3
let ic_ma[3] = @q.xdut.xrow.xcell4.xq1.qnpn13g2[ic]*1e3
let ic_min_ma = vecmin(ic_ma)
let ic_max_ma = vecmax(ic_ma)
let ic_error_pct = 100*(mean(ic_ma) - target_ma)/target_ma
print target_ma ic_min_ma ic_max_ma ic_error_pct

* least Vce of the common-emitter and common-base devices
let vce_ce = vector(4)
let vce_ce[0] = v(xdut.xrow.mid1) - v(xdut.xrow.e1)
let vce_ce[1] = v(xdut.xrow.mid2) - v(xdut.xrow.e2)
let vce_ce[2] = v(xdut.xrow.mid3) - v(xdut.xrow.e3)
let vce_ce[3] = v(xdut.xrow.mid4) - v(xdut.xrow.e4)
let vce_cb = vector(4)
let vce_cb[0] = v(xdut.c1) - v(xdut.xrow.mid1)
let vce_cb[1] = v(xdut.c2) - v(xdut.xrow.mid2)
let vce_cb[2] = v(xdut.c3) - v(xdut.xrow.mid3)
let vce_cb[3] = v(xdut.c4) - v(xdut.xrow.mid4)
let vce_ce_min_v = vecmin(vce_ce)
let vce_cb_min_v = vecmin(vce_cb)
print vce_ce_min_v vce_cb_min_v

* collector feed: Rb is AC-coupled, so all DC runs through the 75 um wide Rdc
let rb_dc_ua = (v(xdut.c0) - v(xdut.xcol.ret))/45*1e6
let ifeed_ma = (@q.xdut.xrow.xcell1.xq2.qnpn13g2[ic] + @q.xdut.xrow.xcell2.xq2.qnpn13g2[ic] + @q.xdut.xrow.xcell3.xq2.qnpn13g2[ic] + @q.xdut.xrow.xcell4.xq2.qnpn13g2[ic])*1e3
let rdc_ma_per_um = ifeed_ma/75
let idd_ma = -i(vsup)*1e3
print rb_dc_ua ifeed_ma rdc_ma_per_um idd_ma
.endc

.end
