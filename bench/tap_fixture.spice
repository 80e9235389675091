* ==============================================================================
* tap_fixture.spice  --  gain_row and its bias with every tap held at its level
* ==============================================================================

* The row and the bias blocks as in the amplifier. Each tap's base and collector,
* and the line end c0 that the cascode bias senses, are held by a source at the
* level of the amplifier's own operating point (level_b1 ...), so the cells run at
* the amplifier's currents. Each tap source takes its AC drive in turn; the node
* swing carries the drive sweep, which the bench adds.

* supply through its lead
vsup    sup   0     {vdd}
llead   sup   lead  1n
rlead   lead  vcc   0.2

* row and bias
xrow    b1 b2 b3 b4 c1 c2 c3 c4 iref ioff vcas vcc 0  gain_row
xptat   vcc 0 iref icas ioff                          ptat_bias
xcas    vcc 0 icas vcas c0                            cascode_bias
vc0     c0    0     {level_c0}

* tap sources
vb1     b1    swing  dc {level_b1} ac 0
vb2     b2    swing  dc {level_b2} ac 0
vb3     b3    swing  dc {level_b3} ac 0
vb4     b4    swing  dc {level_b4} ac 0
vc1     c1    0      dc {level_c1} ac 0
vc2     c2    0      dc {level_c2} ac 0
vc3     c3    0      dc {level_c3} ac 0
vc4     c4    0      dc {level_c4} ac 0
