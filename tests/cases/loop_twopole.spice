* ==============================================================================
* loop_twopole.spice  --  two-pole test loop closed through a MOS gate
* ==============================================================================

* The loop enters at the follower gate on net x. A replica follower at a fixed
* 1.2 V takes the gate-source drop out, so x settles near 1.2 V and the loop gain
* is feedback x the follower gain, with poles from r1 c1 and r2 c2 only.
.subckt twopole vdd feedback=-1000 pole2_cap=226p

* follower and replica
XM1     vdd   x     source    source    sg13_hv_nmos w=10u l=0.45u ng=1
ibias1  source 0    dc 100u
XM2     vdd   bias  reference reference sg13_hv_nmos w=10u l=0.45u ng=1
ibias2  reference 0 dc 100u
vbias   bias  0     1.2

* pole 1 at 1 kHz and pole 2, each stage a gain of 1
g1      0     n1    source reference 1m
r1      n1    0     1k
c1      n1    0     159.1549431n
g2      0     n2    n1    0     1m
r2      n2    0     1k
c2      n2    0     {pole2_cap}

* loop closure, inverting for negative feedback
e1      x     0     n2    0     {feedback}

.ends twopole
