* lone kit resistors in .noise, for their 4kTR thermal noise
* ==============================================================================
* kit_resistor_noise.sp  --  rsil and rppd noise against 4kTR
* ==============================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27

* each resistor alone, driven by an ideal current source
isil    0     sil   dc 0 ac 1
xsil    sil   0     0     rsil w=2e-6 l=13e-6 b=0 m=1
ippd    0     ppd   dc 0 ac 1
xppd    ppd   0     0     rppd w=10e-6 l=1.7e-6 b=0 m=1

.control
ac lin 1 1e6 1e6
wrdata resistance.txt v(sil) v(ppd)
* A one-point noise run leaves its spectrum as the current plot.
noise v(sil) isil lin 1 1e6 1e6
wrdata rsil_noise.txt onoise_spectrum
noise v(ppd) ippd lin 1 1e6 1e6
wrdata rppd_noise.txt onoise_spectrum
.endc

.end
