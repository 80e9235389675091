* ==============================================================================
* loop_fixture.spice  --  the amplifier around its bias loop probes
* ==============================================================================

.include hw/cdtwa.spice
.include hw/application.spice

* supply through its lead
vsup    sup   0     {vdd}
llead   sup   lead  1n
rlead   lead  vcc   0.2

* amplifier and its application parts between the terminations
xdut    in    out   vcc  0  term back vcol  cdtwa
xapp    rfin  outx  sup  0  in out term back vcol  application
rsrc    rfin  0     50
rload   outx  0     50
