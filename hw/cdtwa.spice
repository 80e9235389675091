* ==============================================================================
* cdtwa.spice  --  capacitive-division traveling-wave amplifier, top level
* ==============================================================================

.subckt cdtwa in out vcc gnd term back vcol

* lines and cells
xbase   in b1 b2 b3 b4 gnd term             base_line
xrow    b1 b2 b3 b4 c1 c2 c3 c4 iref ioff vcas vcc gnd  gain_row
xcol    c1 c2 c3 c4 out c0 vcc gnd back vcol  collector_line

* bias
xptat   vcc gnd iref icas ioff              ptat_bias
xcas    vcc gnd icas vcas c0                cascode_bias

* wire-load estimates
* Each tap joins a line spiral to its cell over about 20 um of TopMetal2-over-Metal5
* stack; at roughly 0.25 fF/um with fringe that is 5 fF a tap.
cwb1    b1 gnd 5f
cwb2    b2 gnd 5f
cwb3    b3 gnd 5f
cwb4    b4 gnd 5f
cwc1    c1 gnd 5f
cwc2    c2 gnd 5f
cwc3    c3 gnd 5f
cwc4    c4 gnd 5f
* The runs of vcas, iref and ioff along the row are inside the drawn core.

.ends cdtwa
