* cdtwa supply-to-output transfer: ripple on vcc seen at the 50 ohm load
* ==============================================================================
* supply.spice  --  ripple on vcc seen at the 50 ohm load
* ==============================================================================

.include ../hw/cdtwa.spice
.include ../hw/application.spice
.param vdd=2.5

* supply with a 1 V ripple source, through its lead
vsup    sup   0     dc {vdd} ac 1
llead   sup   lead  1n
rlead   lead  vcc   0.2

* amplifier and its application parts between the terminations
xdut    in    out   vcc  0  term back vcol  cdtwa
xapp    rfin  outx  sup  0  in out term back vcol  application
rsrc    rfin  0     50
rload   outx  0     50

.control
ac dec 10 100k 10g
meas ac supply_1m_db find vdb(outx) at=1e6
meas ac supply_10m_db find vdb(outx) at=1e7
meas ac supply_100m_db find vdb(outx) at=1e8
meas ac supply_1g_db find vdb(outx) at=1e9
.endc

.end
