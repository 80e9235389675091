* cdtwa idle supply power from a transient after power-up
* ==============================================================================
* power.spice  --  supply power with the bias started from its own ramp
* ==============================================================================

.include ../hw/cdtwa.spice
.include ../hw/application.spice
.param vdd=2.5
.options method=gear reltol=1e-4

* supply ramp through its lead
vsup    sup   0     pwl(0 0 1u {vdd})
llead   sup   lead  1n
rlead   lead  vcc   0.2

* amplifier and its application parts between the terminations
xdut    in    out   vcc  0  term back vcol  cdtwa
xapp    rfin  outx  sup  0  in out term back vcol  application
rsrc    rfin  0     50
rload   outx  0     50

.control
tran 10n 6u
let psup = -v(sup)*i(vsup)
meas tran pavg avg psup from=5u to=6u
meas tran vb_end find v(xdut.xrow.vb) at=6u
if vb_end < 0.5
  echo Error: the bias did not start, vb is below 0.5 V
end
let power_mw = pavg*1e3
print power_mw
.endc

.end
