* resistive two-port written by wrs2p, for the Touchstone reader
* ==============================================================================
* resistor_twoport.sp  --  unequal port match from ideal resistors
* ==============================================================================

v1      in    0     dc 0 ac 1 portnum 1 z0 50
v2      out   0     dc 0 ac 0 portnum 2 z0 50

* 50 ohm series and 200 ohm shunt at port 2 make S11 and S22 differ
rseries in    out   50
rshunt  out   0     200

.control
sp dec 20 1e6 100e9
let Rbase = 50
wrs2p resistor.s2p
.endc

.end
