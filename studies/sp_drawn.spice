* cdtwa S-parameters with the drawn core's extra tap loads
* ==============================================================================
* sp_drawn.spice  --  sp bench with the drawn row's estimated loads
* ==============================================================================

.include ../hw/cdtwa.spice
.include ../hw/application.spice
.param vdd=2.5

* supply through its lead
vsup    sup   0     {vdd}
llead   sup   lead  1n
rlead   lead  vcc   0.2

* amplifier and its application parts between the ports
xdut    in    out   vcc  0  term back vcol  cdtwa
xapp    rfin  outx  sup  0  in out term back vcol  application
v1      rfin  0     dc 0 ac 1 portnum 1 z0 50
v2      outx  0     dc 0 ac 0 portnum 2 z0 50

* wiring loads of the drawn row beyond the schematic, from its third layout pass
* (make layout-caps): each base x 5.9 fF to gnd, 1.7 fF to e and 1.3 fF to b; each
* b tap 3.6 fF to gnd; each CE collector mid 5 fF; each collector tap 6 fF
cxg1    xdut.xrow.x1    0              5.9f
cxe1    xdut.xrow.x1    xdut.xrow.e1   1.7f
cxb1    xdut.xrow.x1    xdut.b1        1.3f
cbg1    xdut.b1         0              3.6f
cxm1    xdut.xrow.mid1  0              5f
cxc1    xdut.c1         0              6f
cxg2    xdut.xrow.x2    0              5.9f
cxe2    xdut.xrow.x2    xdut.xrow.e2   1.7f
cxb2    xdut.xrow.x2    xdut.b2        1.3f
cbg2    xdut.b2         0              3.6f
cxm2    xdut.xrow.mid2  0              5f
cxc2    xdut.c2         0              6f
cxg3    xdut.xrow.x3    0              5.9f
cxe3    xdut.xrow.x3    xdut.xrow.e3   1.7f
cxb3    xdut.xrow.x3    xdut.b3        1.3f
cbg3    xdut.b3         0              3.6f
cxm3    xdut.xrow.mid3  0              5f
cxc3    xdut.c3         0              6f
cxg4    xdut.xrow.x4    0              5.9f
cxe4    xdut.xrow.x4    xdut.xrow.e4   1.7f
cxb4    xdut.xrow.x4    xdut.b4        1.3f
cbg4    xdut.b4         0              3.6f
cxm4    xdut.xrow.mid4  0              5f
cxc4    xdut.c4         0              6f

.control
op
let idd_ma = -i(vsup)*1e3
print idd_ma
sp dec 200 1e6 100e9
let Rbase = 50
wrs2p dut.s2p
.endc

.end
