* cdtwa with its output DC-coupled to a 50 ohm load at 0 V
* ==============================================================================
* dcload.spice  --  a user's load with no DC block
* ==============================================================================

.include ../hw/cdtwa.spice
.include ../hw/application.spice
.param vdd=2.5

* supply through its lead
vsup    sup   0     {vdd}
llead   sup   lead  1n
rlead   lead  vcc   0.2

* amplifier with its output port straight on out, the board block shorted
xdut    in    out   vcc  0  term back vcol  cdtwa
xapp    rfin  out   sup  0  in out term back vcol  application
v1      rfin  0     dc 0 ac 1 portnum 1 z0 50
v2      out   0     dc 0 ac 0 portnum 2 z0 50

.control
op
let vc0_v = v(xdut.c0)
let power_mw = -i(vsup)*v(sup)*1e3
print vc0_v power_mw
sp dec 200 1e6 100e9
let Rbase = 50
wrs2p dut.s2p
.endc

.end
