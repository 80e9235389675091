* cdtwa collector line alone: transimpedance of four equal tap currents
* ==============================================================================
* collector.spice  --  output line, terminations and feed at low frequency
* ==============================================================================

.include ../hw/application.spice
.param vdd=2.5

* board supply and the on-chip vcc decoupling's lead
vsup    sup   0     {vdd}
llead   sup   lead  1n
rlead   lead  vcc   0.2

* four equal AC currents, one into each tap
itap1   0     c1    dc 0 ac 1
itap2   0     c2    dc 0 ac 1
itap3   0     c3    dc 0 ac 1
itap4   0     c4    dc 0 ac 1

* line with its back termination, feed and application parts; 50 ohm load
xcol    c1 c2 c3 c4 out c0 vcc 0 back vcol  collector_line
xapp    rfin  outx  sup  0  in out term back vcol  application
rload   outx  0     50
* the input side's pins are not used here
rfin    rfin  0     50
rinpin  in    0     1meg
rterm   term  0     1meg

.control
ac dec 100 1e6 100e9
let zt = mag(v(outx))
meas ac zt_50m_ohm find zt at=50e6
meas ac zt_10g_ohm find zt at=10e9
meas ac zt_min_ohm min zt from=50e6 to=35e9
meas ac zt_max_ohm max zt from=50e6 to=35e9
.endc

.end
