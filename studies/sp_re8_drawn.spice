* cdtwa study copy (R_E 8 ohm) S-parameters with the drawn row's extra loads
* ==============================================================================
* sp_re8_drawn.spice  --  sp of the degenerated study copy with drawn loads
* ==============================================================================

.include passband_re8.spice
.include ../hw/application.spice
.param vdd=2.5

* supply through its lead
vsup    sup   0     {vdd}
llead   sup   lead  1n
rlead   lead  vcc   0.2

* amplifier and its application parts between the ports
xdut    in    out   vcc  0  vbase term back vcol  cdtwa_re8
xapp    rfin  outx  sup  0  in out vbase term back vcol  application
v1      rfin  0     dc 0 ac 1 portnum 1 z0 50
v2      outx  0     dc 0 ac 0 portnum 2 z0 50

* extracted loads of the first cut's row beyond the schematic
* about 8 fF at each base, 5 fF at each CE collector and each collector tap
cxb1    xdut.xrow.x1    0  8f
cxb2    xdut.xrow.x2    0  8f
cxb3    xdut.xrow.x3    0  8f
cxb4    xdut.xrow.x4    0  8f
cxm1    xdut.xrow.mid1  0  5f
cxm2    xdut.xrow.mid2  0  5f
cxm3    xdut.xrow.mid3  0  5f
cxm4    xdut.xrow.mid4  0  5f
cxc1    xdut.c1         0  5f
cxc2    xdut.c2         0  5f
cxc3    xdut.c3         0  5f
cxc4    xdut.c4         0  5f

.control
op
let idd_ma = -i(vsup)*1e3
let ic_ma = @q.xdut.xrow.xcell1.xq1.qnpn13g2[ic]*1e3
print idd_ma ic_ma
sp dec 200 1e6 100e9
let Rbase = 50
wrs2p dut.s2p
.endc

.end
