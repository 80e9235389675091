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
xdut    in    out   vcc  0  vbase term back vcol  cdtwa
xapp    rfin  outx  sup  0  in out vbase term back vcol  application
rload   outx  0     50

.control
* Vce of every npn13G2: cells, mirror reference and level replica, PTAT core,
* cascode replica
set stack = ( v(xdut.xrow.xcell1.mid) v(xdut.c1)-v(xdut.xrow.xcell1.mid) )
set stack = ( $stack v(xdut.xrow.xcell2.mid) v(xdut.c2)-v(xdut.xrow.xcell2.mid) )
set stack = ( $stack v(xdut.xrow.xcell3.mid) v(xdut.c3)-v(xdut.xrow.xcell3.mid) )
set stack = ( $stack v(xdut.xrow.xcell4.mid) v(xdut.c4)-v(xdut.xrow.xcell4.mid) )
set stack = ( $stack v(xdut.iref) v(xdut.vcas)-v(xdut.xrow.xmirror.level) )
set stack = ( $stack v(xdut.xptat.branch_a) v(xdut.xptat.array) v(xdut.vcas)-v(xdut.xcas.replica) )

* the bias must have started
op
if @q.xdut.xrow.xcell1.xq1.qnpn13g2[ic] < 0.5m
  echo Error: the bias did not start, cell 1 carries less than 0.5 mA
end

* source amplitudes for 0.316 V peak (0 dBm) across the 50 ohm load
ac lin 1 1e9 1e9
let amp = 0.3162/mag(v(outx))
set amp1 = $&amp
ac lin 1 20e9 20e9
let amp = 0.3162/mag(v(outx))
set amp2 = $&amp
echo source peak amplitudes $amp1 V at 1 GHz and $amp2 V at 20 GHz

set vce_top = 0

* 1 GHz: two periods after one to settle
alter @vtone1[sin] = [ 0 $amp1 1e9 ]
tran 1p 3n 0 10p
meas tran out1_pp pp v(outx) from=1n to=3n
foreach vce_expr $stack
  let vce_now = $vce_expr
  meas tran vce max vce_now from=1n to=3n
  if vce > $vce_top
    set vce_top = $&vce
  end
end

* 20 GHz: ten periods after half a nanosecond
alter @vtone1[sin] = [ 0 0 1e9 ]
alter @vtone2[sin] = [ 0 $amp2 20e9 ]
tran 0.1p 1n 0 1p
meas tran out20_pp pp v(outx) from=0.5n to=1n
foreach vce_expr $stack
  let vce_now = $vce_expr
  meas tran vce max vce_now from=0.5n to=1n
  if vce > $vce_top
    set vce_top = $&vce
  end
end

let vce_max_v = $vce_top
print vce_max_v
.endc

.end
