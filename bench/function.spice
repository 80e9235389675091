* cdtwa function: power-up, then a -20 dBm 10 GHz tone through the whole circuit
* ==============================================================================
* function.spice  --  transient gain after the bias starts itself
* ==============================================================================

.include ../hw/cdtwa.spice
.include ../hw/application.spice
.param vdd=2.5
.options method=gear reltol=1e-4

* supply ramp through its lead
vsup    sup   0     pwl(0 0 1u {vdd})
llead   sup   lead  1n
rlead   lead  vcc   0.2

* -20 dBm available from 50 ohm: 63.2 mV peak open-circuit, starting at 5 us
vtone   src   0     dc 0 sin(0 63.25m 10g 5u)
rsrc    src   rfin  50
* The tone would alias onto ngspice's long steps (they land on its zero crossings).
* A flat PWL whose corner repeats every 2 ps from 5 us holds the step to 2 ps.
vmark   mark  0     pwl(0 0 5u 0 5.000002u 0 r=5u)
rmark   mark  0     1k
xdut    in    out   vcc  0  term back vcol  cdtwa
xapp    rfin  outx  sup  0  in out term back vcol  application
rload   outx  0     50

.control
tran 1p 5.002u 0 5n
meas tran vb_end find v(xdut.xrow.vb) at=4.99u
if vb_end < 0.5
  echo Error: the bias did not start, vb is below 0.5 V
end
meas tran vout_pp pp v(outx) from=5.0015u to=5.002u
let gain_db = 20*log10(vout_pp/2/31.62e-3)
print gain_db
.endc

.end
