* cdtwa largest Vce of every npn13G2 with a 0 dBm output swing at 1 and 20 GHz
* ==============================================================================
* swing.spice  --  device stress at full output swing
* ==============================================================================

.include ../hw/cdtwa.spice
.include ../hw/application.spice
.param vdd=2.75

* supply through its lead
vsup    sup   0     {vdd}
llead   sup   lead  1n
rlead   lead  vcc   0.2

* two tone sources in series; each is set for 0 dBm out in turn
vtone1  src1  0     dc 0 ac 1 sin(0 0 1e9)
vtone2  src   src1  dc 0 sin(0 0 20e9)
rsrc    src   rfin  50
xdut    in    out   vcc  0  term back vcol  cdtwa
xapp    rfin  outx  sup  0  in out term back vcol  application
rload   outx  0     50

.control
* Vce of every npn13G2: cells, mirror reference, PTAT core,
* cascode replica
set stack = ( v(xdut.xrow.mid1)-v(xdut.xrow.e1) v(xdut.c1)-v(xdut.xrow.mid1) )
set stack = ( $stack v(xdut.xrow.mid2)-v(xdut.xrow.e2) v(xdut.c2)-v(xdut.xrow.mid2) )
set stack = ( $stack v(xdut.xrow.mid3)-v(xdut.xrow.e3) v(xdut.c3)-v(xdut.xrow.mid3) )
set stack = ( $stack v(xdut.xrow.mid4)-v(xdut.xrow.e4) v(xdut.c4)-v(xdut.xrow.mid4) )
set stack = ( $stack v(xdut.iref) )
set stack = ( $stack v(xdut.xptat.branch_a) v(xdut.xptat.array) v(xdut.vcas)-v(xdut.xcas.replica) )

* the bias must have started
op
let ve1 = v(xdut.xrow.e1)
if ve1 < 5m
  echo Error: the bias did not start, cell 1's emitter sits below 5 mV
end

* first guesses from the small-signal gain: 0.3162 V peak is 0 dBm in 50 ohm
ac lin 1 1e9 1e9
let amp = 0.3162/mag(v(outx))
set amp1 = $&amp
ac lin 1 20e9 20e9
let amp = 0.3162/mag(v(outx))
set amp2 = $&amp

set vce_top = 0

* ------------------------------------------------------------------------------
* 1 GHz: settle for 28 periods, then two windows of 4 periods
* ------------------------------------------------------------------------------
* The tone is scaled until the fundamental across the load is within 0.05 dB of
* 0 dBm; the two windows must agree within 0.05 dB, or the output is still moving.
repeat 6
  alter @vtone1[sin] = [ 0 $amp1 1e9 ]
  tran 2p 36n 0 2p
  let cosine = v(outx)*cos(2*pi*1e9*time)
  let sine = v(outx)*sin(2*pi*1e9*time)
  meas tran c_late integ cosine from=32n to=36n
  meas tran s_late integ sine from=32n to=36n
  meas tran c_early integ cosine from=28n to=32n
  meas tran s_early integ sine from=28n to=32n
  let out1_dbm = 20*log10(sqrt(c_late^2 + s_late^2)/2n/0.31623)
  let drift1_db = out1_dbm - 20*log10(sqrt(c_early^2 + s_early^2)/2n/0.31623)
  set out1 = $&out1_dbm
  set drift1 = $&drift1_db
  if abs(out1_dbm) < 0.05
    break
  end
  let amp = $amp1*10^(-out1_dbm/20)
  set amp1 = $&amp
end
if abs(out1_dbm) > 0.1
  echo Error: the 1 GHz tone did not reach 0 dBm out within 0.1 dB
end
if abs(drift1_db) > 0.05
  echo Error: the 1 GHz output still moves between its last two windows
end
foreach vce_expr $stack
  let vce_now = $vce_expr
  meas tran vce max vce_now from=28n to=36n
  if vce > $vce_top
    set vce_top = $&vce
  end
end

* ------------------------------------------------------------------------------
* 20 GHz: settle for 60 periods, then two windows of 10 periods
* ------------------------------------------------------------------------------
alter @vtone1[sin] = [ 0 0 1e9 ]
repeat 6
  alter @vtone2[sin] = [ 0 $amp2 20e9 ]
  tran 0.25p 4n 0 0.25p
  let cosine = v(outx)*cos(2*pi*20e9*time)
  let sine = v(outx)*sin(2*pi*20e9*time)
  meas tran c_late integ cosine from=3.5n to=4n
  meas tran s_late integ sine from=3.5n to=4n
  meas tran c_early integ cosine from=3n to=3.5n
  meas tran s_early integ sine from=3n to=3.5n
  let out20_dbm = 20*log10(sqrt(c_late^2 + s_late^2)/0.25n/0.31623)
  let drift20_db = out20_dbm - 20*log10(sqrt(c_early^2 + s_early^2)/0.25n/0.31623)
  set out20 = $&out20_dbm
  set drift20 = $&drift20_db
  if abs(out20_dbm) < 0.05
    break
  end
  let amp = $amp2*10^(-out20_dbm/20)
  set amp2 = $&amp
end
if abs(out20_dbm) > 0.1
  echo Error: the 20 GHz tone did not reach 0 dBm out within 0.1 dB
end
if abs(drift20_db) > 0.05
  echo Error: the 20 GHz output still moves between its last two windows
end
foreach vce_expr $stack
  let vce_now = $vce_expr
  meas tran vce max vce_now from=3n to=4n
  if vce > $vce_top
    set vce_top = $&vce
  end
end

echo source peak amplitudes $amp1 V at 1 GHz and $amp2 V at 20 GHz
let out1_dbm = $out1
let drift1_db = $drift1
let out20_dbm = $out20
let drift20_db = $drift20
let vce_max_v = $vce_top
print out1_dbm drift1_db out20_dbm drift20_db vce_max_v
.endc

.end
