* cdtwa 20 GHz tone held for 60 ns at the last step of bench p1db
* ==============================================================================
* p1db_hold.spice  --  how long the compressed fundamental takes to settle
* ==============================================================================
* Bench p1db reads each compressing step at 20 ns. This deck holds its last
* step (-3 dBm available) for 60 ns and reads the fundamental at the load and
* the collector line's DC level (c0) over 10 periods ending at each time below.

.include ../hw/cdtwa.spice
.include ../hw/application.spice
.param vdd=2.5

* supply through its lead
vsup    sup   0     {vdd}
llead   sup   lead  1n
rlead   lead  vcc   0.2

* -3 dBm available: peak EMF 0.63246 V * 10^(-3/20)
vtone   src   0     dc 0 sin(0 0.44774 20e9)
rsrc    src   rfin  50
xdut    in    out   vcc  0  term back vcol  cdtwa
xapp    rfin  outx  sup  0  in out term back vcol  application
rload   outx  0     50

.control
op
let vc0_op = v(xdut.c0)
print vc0_op
save outx xdut.c0
tran 0.5p 60n 0 0.5p
let cosine = v(outx)*cos(2*pi*20e9*time)
let sine = v(outx)*sin(2*pi*20e9*time)
let vc0 = v(xdut.c0)

* window ends (ns)
foreach end 4 10 20 30 40 60
  let start = $end - 0.5
  set start_ns = $&start
  meas tran c_{$end} integ cosine from={$start_ns}n to={$end}n
  meas tran s_{$end} integ sine from={$start_ns}n to={$end}n
  meas tran vc0_{$end}ns avg vc0 from={$start_ns}n to={$end}n
  let pout_{$end}ns_dbm = 20*log10(sqrt(c_{$end}^2 + s_{$end}^2)/0.25n/0.31623)
  print pout_{$end}ns_dbm
end
let after_20ns_db = pout_60ns_dbm - pout_20ns_dbm
print after_20ns_db
.endc

.end
