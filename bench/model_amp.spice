* ==============================================================================
* model_amp.spice  --  the amplifier or its model with the board parts
* ==============================================================================

* The bench defines dut (the transistor amplifier or the model, with cdtwa's
* pins) and adds the 50 ohm ports or the tone source and load.

* supply through its lead
vsup    sup   0     {vdd}
llead   sup   lead  1n
rlead   lead  vcc   0.2

* amplifier and its application parts
xdut    in    out   vcc  0  term back vcol  dut
xapp    rfin  outx  sup  0  in out term back vcol  application
