* cdtwa study copy (R_E 8 ohm) S-parameters
* ==============================================================================
* sp_re8.spice  --  sp of the degenerated study copy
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
