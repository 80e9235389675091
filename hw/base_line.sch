v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
base_line.sch  --  input synthetic line with far termination
============================================================} -900 -330 0 0 0.3 0.3 {}
C {iopin.sym} -880 -200 0 0 {name=p1 lab=in}
C {iopin.sym} -880 -160 0 0 {name=p2 lab=b1}
C {iopin.sym} -880 -120 0 0 {name=p3 lab=b2}
C {iopin.sym} -880 -80 0 0 {name=p4 lab=b3}
C {iopin.sym} -880 -40 0 0 {name=p5 lab=b4}
C {iopin.sym} -880 0 0 0 {name=p6 lab=gnd}
C {iopin.sym} -880 40 0 0 {name=p7 lab=term}
C {sg13g2_pr/inductor.sym} -600 0 0 0 {name=L1 spiceprefix=X device=spiral l=62.5p q=15 fq=20e9 cp=1.5f format="@spiceprefix@name @pinlist spiral l=@l q=@q fq=@fq cp=@cp"}
N -600 -30 -600 -50 {lab=in}
C {lab_pin.sym} -600 -50 0 1 {name=l1 lab=in}
N -600 30 -600 50 {lab=b1}
C {lab_pin.sym} -600 50 0 1 {name=l2 lab=b1}
N -570 30 -550 30 {lab=gnd}
C {lab_pin.sym} -550 30 0 1 {name=l3 lab=gnd}
T {Lb/2 62.5 pH: end half-section
Q 15 at 20 GHz, cp 3 fF a section} -630 75 0 0 0.25 0.25 {}
C {sg13g2_pr/inductor.sym} -300 0 0 0 {name=L2 spiceprefix=X device=spiral l=125p q=15 fq=20e9 cp=3f format="@spiceprefix@name @pinlist spiral l=@l q=@q fq=@fq cp=@cp"}
N -300 -30 -300 -50 {lab=b1}
C {lab_pin.sym} -300 -50 0 1 {name=l4 lab=b1}
N -300 30 -300 50 {lab=b2}
C {lab_pin.sym} -300 50 0 1 {name=l5 lab=b2}
N -270 30 -250 30 {lab=gnd}
C {lab_pin.sym} -250 30 0 1 {name=l6 lab=gnd}
T {Lb 125 pH: 50 Ohm with 50 fF a tap
Q 15 at 20 GHz, cp 3 fF a section} -330 75 0 0 0.25 0.25 {}
C {sg13g2_pr/inductor.sym} 0 0 0 0 {name=L3 spiceprefix=X device=spiral l=125p q=15 fq=20e9 cp=3f format="@spiceprefix@name @pinlist spiral l=@l q=@q fq=@fq cp=@cp"}
N 0 -30 0 -50 {lab=b2}
C {lab_pin.sym} 0 -50 0 1 {name=l7 lab=b2}
N 0 30 0 50 {lab=b3}
C {lab_pin.sym} 0 50 0 1 {name=l8 lab=b3}
N 30 30 50 30 {lab=gnd}
C {lab_pin.sym} 50 30 0 1 {name=l9 lab=gnd}
T {Lb 125 pH: 50 Ohm with 50 fF a tap
Q 15 at 20 GHz, cp 3 fF a section} -30 75 0 0 0.25 0.25 {}
C {sg13g2_pr/inductor.sym} 300 0 0 0 {name=L4 spiceprefix=X device=spiral l=125p q=15 fq=20e9 cp=3f format="@spiceprefix@name @pinlist spiral l=@l q=@q fq=@fq cp=@cp"}
N 300 -30 300 -50 {lab=b3}
C {lab_pin.sym} 300 -50 0 1 {name=l10 lab=b3}
N 300 30 300 50 {lab=b4}
C {lab_pin.sym} 300 50 0 1 {name=l11 lab=b4}
N 330 30 350 30 {lab=gnd}
C {lab_pin.sym} 350 30 0 1 {name=l12 lab=gnd}
T {Lb 125 pH: 50 Ohm with 50 fF a tap
Q 15 at 20 GHz, cp 3 fF a section} 270 75 0 0 0.25 0.25 {}
C {sg13g2_pr/inductor.sym} 600 0 0 0 {name=L5 spiceprefix=X device=spiral l=62.5p q=15 fq=20e9 cp=1.5f format="@spiceprefix@name @pinlist spiral l=@l q=@q fq=@fq cp=@cp"}
N 600 -30 600 -50 {lab=b4}
C {lab_pin.sym} 600 -50 0 1 {name=l13 lab=b4}
N 600 30 600 50 {lab=far}
C {lab_pin.sym} 600 50 0 1 {name=l14 lab=far}
N 630 30 650 30 {lab=gnd}
C {lab_pin.sym} 650 30 0 1 {name=l15 lab=gnd}
T {Lb/2 62.5 pH: end half-section
Q 15 at 20 GHz, cp 3 fF a section} 570 75 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1 w=10e-6 l=1.46e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 900 -30 900 -50 {lab=far}
C {lab_pin.sym} 900 -50 0 1 {name=l16 lab=far}
N 900 30 900 50 {lab=ret}
C {lab_pin.sym} 900 50 0 1 {name=l17 lab=ret}
T {Rt 45 Ohm: far termination, 50 Ohm with
the return's 5 Ohm; rppd for its low TC} 870 75 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=R2 w=40e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 900 270 900 250 {lab=ret}
C {lab_pin.sym} 900 250 0 1 {name=l18 lab=ret}
N 900 330 900 350 {lab=damp}
C {lab_pin.sym} 900 350 0 1 {name=l19 lab=damp}
T {Rz 5 Ohm: damps the on-chip part} 870 375 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C1 model=cap_cmim w=163e-6 l=163e-6 m=1 spiceprefix=X}
N 1200 270 1200 250 {lab=damp}
C {lab_pin.sym} 1200 250 0 1 {name=l20 lab=damp}
N 1200 330 1200 350 {lab=gnd}
C {lab_pin.sym} 1200 350 0 1 {name=l21 lab=gnd}
T {Cz 40 pF = L_pin / Rz^2 with 1 nH of bond
wire and capacitor ESL: the return stays 5 Ohm} 1170 375 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=R3 w=40e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1500 270 1500 250 {lab=ret}
C {lab_pin.sym} 1500 250 0 1 {name=l22 lab=ret}
N 1500 330 1500 350 {lab=term}
C {lab_pin.sym} 1500 350 0 1 {name=l23 lab=term}
T {Rz 5 Ohm to the pin: with Cz a constant
5 Ohm return (the external capacitor blocks DC)} 1470 375 0 0 0.25 0.25 {}
