* cdtwa output power against available input power at 20 GHz
* ==============================================================================
* p1db.spice  --  power sweep at 20 GHz for the 1 dB compression point
* ==============================================================================

.include ../hw/cdtwa.spice
.include ../hw/application.spice
.param vdd=2.5

* supply through its lead
vsup    sup   0     {vdd}
llead   sup   lead  1n
rlead   lead  vcc   0.2

* 20 GHz tone behind 50 ohm; its peak EMF sets the available power
vtone   src   0     dc 0 sin(0 0 20e9)
rsrc    src   rfin  50
xdut    in    out   vcc  0  term back vcol  cdtwa
xapp    rfin  outx  sup  0  in out term back vcol  application
rload   outx  0     50

.control
* the bias must have started
op
let ve1 = v(xdut.xrow.e1)
if ve1 < 5m
  echo Error: the bias did not start, cell 1's emitter sits below 5 mV
end
save outx

* ------------------------------------------------------------------------------
* Available power steps, up to 1 dB of compression
* ------------------------------------------------------------------------------
* P = E^2/(8 R) for a peak EMF E behind R = 50 ohm: 0 dBm is E = 0.63246 V.
* A small tone settles within 60 periods and is read in two windows of 10
* periods after it. A compressing tone pulls the collector line's DC level
* down for tens of ns, the board's choke being slow to follow the rectified
* current, and its fundamental then rises by about 0.1 dB after 4 ns; so from
* 0.25 dB of compression on each step runs 20 ns and is read at 10 and 20 ns.
* The two windows must agree within 0.05 dB, or the output is still moving;
* past 1 dB of compression they no longer do, so the sweep ends there.
set pin_steps = ( -30 -28 -24 -20 -16 -12 -10 -8 -6 -4 -3 -2 -1 0 1 2 3 4 )
echo pin_dbm pout_dbm drift_db stop_ns > p1db.txt
set compression = 0
set gain_first = 0
set have_gain = 0
foreach pin $pin_steps
  if $compression < 0.25
    set stop = 4n
    set keep = 2.9n
    set early = 3n
    set early_end = 3.5n
    set late = 3.5n
  else
    set stop = 20n
    set keep = 9.4n
    set early = 9.5n
    set early_end = 10n
    set late = 19.5n
  end
  let emf = 0.63246*10^($pin/20)
  set emf_v = $&emf
  alter @vtone[sin] = [ 0 $emf_v 20e9 ]
  tran 0.5p $stop $keep 0.5p

  * fundamental across the load by its cosine and sine integrals
  let cosine = v(outx)*cos(2*pi*20e9*time)
  let sine = v(outx)*sin(2*pi*20e9*time)
  meas tran c_late integ cosine from=$late to=$stop
  meas tran s_late integ sine from=$late to=$stop
  meas tran c_early integ cosine from=$early to=$early_end
  meas tran s_early integ sine from=$early to=$early_end
  let pout = 20*log10(sqrt(c_late^2 + s_late^2)/0.25n/0.31623)
  let drift = pout - 20*log10(sqrt(c_early^2 + s_early^2)/0.25n/0.31623)
  let stop_ns = $stop*1e9
  echo $pin $&pout $&drift $&stop_ns >> p1db.txt
  if abs(drift) > 0.05
    echo Error: at $pin dBm available the output still moves by $&drift dB between its two windows
  end

  * compression against the first step's gain
  if $have_gain = 0
    let gain = pout - ($pin)
    set gain_first = $&gain
    set have_gain = 1
  end
  let fallen = $gain_first - (pout - ($pin))
  set compression = $&fallen
  destroy all
  if $compression >= 1
    break
  end
end
.endc

.end
