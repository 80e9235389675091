* ==============================================================================
* spiral.spice  --  lumped model of a planar spiral inductor
* ==============================================================================

* The kit has no inductor model. Each spiral is an ideal inductance with the
* series resistance that gives quality factor q at frequency fq, and cp to gnd
* at each terminal, so the turn capacitance is 2 cp in all. The line spirals
* are stated at Q = 15 at 20 GHz; the datasheet also shows Q = 10.

.subckt spiral a b gnd l=125p q=15 fq=20e9 cp=3f

* series branch
lcoil   a     coil  {l}
rcoil   coil  b     {6.283185307179586*fq*l/q}

* terminal capacitance
cpa     a     gnd   {cp}
cpb     b     gnd   {cp}

.ends spiral
