* matched 3 dB pi pad at 290 K, for the noise figure
* ==============================================================================
* pad_3db.sp  --  input-referred noise of a resistive pad
* ==============================================================================

* The pad sits at 290 K and the source is noiseless (its 290 K noise is added by
* rf.nf), so a matched pad's noise factor is its loss
* (power ratio 2, 3.0103 dB).
.temp 16.85

* source, pad and noiseless load
vs      src   0     dc 0 ac 1
rsource src   in    50 noisy=0
rshunt1 in    0     291.421
rseries in    out   17.6777
rshunt2 out   0     291.421
rload   out   0     50 noisy=0

.control
noise v(out) vs lin 21 10e9 30e9
setplot noise1
wrdata pad.txt inoise_spectrum
.endc

.end
