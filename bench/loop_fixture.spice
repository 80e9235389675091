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

* starting point of the operating point
* With the mirror's probe in place on the extracted row at ff_cold, gmin and source
* stepping end on NaN from the HBTs' self-heating limiter (doc/failures.md 11.4);
* starting vb and iref near their running values lets it converge. The values
* steer only the first iteration: the figures at the other corners do not move.
.nodeset v(xdut.xrow.vb)=0.9 v(xdut.iref)=0.95
