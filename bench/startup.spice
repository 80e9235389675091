* cdtwa start-up from a 10 us supply ramp
* ==============================================================================
* startup.spice  --  bias nets and supply current after power-up
* ==============================================================================

.include ../hw/cdtwa.spice
.include ../hw/application.spice
.param vdd=2.5
.options method=gear reltol=1e-4

* 10 us supply ramp through its lead
vsup    sup   0     pwl(0 0 10u {vdd})
llead   sup   lead  1n
rlead   lead  vcc   0.2

* amplifier and its application parts between the terminations
xdut    in    out   vcc  0  term back vcol  cdtwa
xapp    rfin  outx  sup  0  in out term back vcol  application
rsrc    rfin  0     50
rload   outx  0     50

.control
* Run well past the ramp: at ff_cold the supply current still creeps for tens of us.
tran 20n 80u 0 200n
let isupply = -i(vsup)
* Each emitter sits on R_E, so v(eK) is cell K's current.
wrdata startup.txt v(xdut.xrow.vb) v(xdut.vcas) v(xdut.xrow.x1) v(xdut.xrow.x2) v(xdut.xrow.x3) v(xdut.xrow.x4)
+ v(xdut.xrow.e1) v(xdut.xrow.e2) v(xdut.xrow.e3) v(xdut.xrow.e4) v(xdut.c0) isupply
.endc

.end
