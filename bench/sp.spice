* cdtwa S-parameters, 1 MHz to 100 GHz, 50 ohm ports
* ==============================================================================
* sp.spice  --  two-port S-parameters of the whole amplifier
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

.control
op
let idd_ma = -i(vsup)*1e3
print idd_ma
sp dec 200 1e6 100e9
let Rbase = 50
wrs2p dut.s2p
.endc

.end
