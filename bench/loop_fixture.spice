* ==============================================================================
* loop_fixture.spice  --  the amplifier around its bias loop probes
* ==============================================================================

.include hw/cdtwa.spice

* supply through its lead
vsup    sup   0     {vdd}
llead   sup   lead  1n
rlead   lead  vcc   0.2

* amplifier between its terminations
xdut    in    out   vcc  0  cdtwa
rsrc    in    0     50
cblock  out   outx  10n
rload   outx  0     50
