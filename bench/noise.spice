* cdtwa noise figure from .noise, source noise at 290 K, load noiseless
* ==============================================================================
* noise.spice  --  input-referred noise of the whole amplifier
* ==============================================================================

.include ../hw/cdtwa.spice
.include ../hw/application.spice
.param vdd=2.5

* supply through its lead
vsup    sup   0     {vdd}
llead   sup   lead  1n
rlead   lead  vcc   0.2

* noiseless source (rf.nf adds its 290 K noise) and noiseless load
vs      src   0     dc 0 ac 1
rs      src   rfin  50 noisy=0
xdut    in    out   vcc  0  term back vcol  cdtwa
xapp    rfin  outx  sup  0  in out term back vcol  application
rload   outx  0     50 noisy=0

.control
noise v(outx) vs lin 40 1e9 40e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc

.end
