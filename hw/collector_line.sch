v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
collector_line.sch  --  output synthetic line, back termination and feed
============================================================} -900 -780 0 0 0.3 0.3 {}
C {iopin.sym} -880 -650 0 0 {name=p1 lab=c1}
C {iopin.sym} -880 -610 0 0 {name=p2 lab=c2}
C {iopin.sym} -880 -570 0 0 {name=p3 lab=c3}
C {iopin.sym} -880 -530 0 0 {name=p4 lab=c4}
C {iopin.sym} -880 -490 0 0 {name=p5 lab=out}
C {iopin.sym} -880 -450 0 0 {name=p6 lab=c0}
C {iopin.sym} -880 -410 0 0 {name=p7 lab=vcc}
C {iopin.sym} -880 -370 0 0 {name=p8 lab=gnd}
C {iopin.sym} -880 -330 0 0 {name=p9 lab=back}
C {iopin.sym} -880 -290 0 0 {name=p10 lab=vcol}
C {sg13g2_pr/inductor.sym} -600 0 0 0 {name=L1 spiceprefix=X device=spiral l=62.5p q=15 fq=20e9 cp=1.5f format="@spiceprefix@name @pinlist spiral l=@l q=@q fq=@fq cp=@cp"}
N -600 -30 -600 -50 {lab=c0}
C {lab_pin.sym} -600 -50 0 1 {name=l1 lab=c0}
N -600 30 -600 50 {lab=c1}
C {lab_pin.sym} -600 50 0 1 {name=l2 lab=c1}
N -570 30 -550 30 {lab=gnd}
C {lab_pin.sym} -550 30 0 1 {name=l3 lab=gnd}
T {Lc/2 62.5 pH: end half-section
Q 15 at 20 GHz, cp 3 fF a section} -630 75 0 0 0.25 0.25 {}
C {sg13g2_pr/inductor.sym} -300 0 0 0 {name=L2 spiceprefix=X device=spiral l=125p q=15 fq=20e9 cp=3f format="@spiceprefix@name @pinlist spiral l=@l q=@q fq=@fq cp=@cp"}
N -300 -30 -300 -50 {lab=c1}
C {lab_pin.sym} -300 -50 0 1 {name=l4 lab=c1}
N -300 30 -300 50 {lab=c2}
C {lab_pin.sym} -300 50 0 1 {name=l5 lab=c2}
N -270 30 -250 30 {lab=gnd}
C {lab_pin.sym} -250 30 0 1 {name=l6 lab=gnd}
T {Lc 125 pH: equal to Lb
Q 15 at 20 GHz, cp 3 fF a section} -330 75 0 0 0.25 0.25 {}
C {sg13g2_pr/inductor.sym} 0 0 0 0 {name=L3 spiceprefix=X device=spiral l=125p q=15 fq=20e9 cp=3f format="@spiceprefix@name @pinlist spiral l=@l q=@q fq=@fq cp=@cp"}
N 0 -30 0 -50 {lab=c2}
C {lab_pin.sym} 0 -50 0 1 {name=l7 lab=c2}
N 0 30 0 50 {lab=c3}
C {lab_pin.sym} 0 50 0 1 {name=l8 lab=c3}
N 30 30 50 30 {lab=gnd}
C {lab_pin.sym} 50 30 0 1 {name=l9 lab=gnd}
T {Lc 125 pH: equal to Lb
Q 15 at 20 GHz, cp 3 fF a section} -30 75 0 0 0.25 0.25 {}
C {sg13g2_pr/inductor.sym} 300 0 0 0 {name=L4 spiceprefix=X device=spiral l=125p q=15 fq=20e9 cp=3f format="@spiceprefix@name @pinlist spiral l=@l q=@q fq=@fq cp=@cp"}
N 300 -30 300 -50 {lab=c3}
C {lab_pin.sym} 300 -50 0 1 {name=l10 lab=c3}
N 300 30 300 50 {lab=c4}
C {lab_pin.sym} 300 50 0 1 {name=l11 lab=c4}
N 330 30 350 30 {lab=gnd}
C {lab_pin.sym} 350 30 0 1 {name=l12 lab=gnd}
T {Lc 125 pH: equal to Lb
Q 15 at 20 GHz, cp 3 fF a section} 270 75 0 0 0.25 0.25 {}
C {sg13g2_pr/inductor.sym} 600 0 0 0 {name=L5 spiceprefix=X device=spiral l=62.5p q=15 fq=20e9 cp=1.5f format="@spiceprefix@name @pinlist spiral l=@l q=@q fq=@fq cp=@cp"}
N 600 -30 600 -50 {lab=c4}
C {lab_pin.sym} 600 -50 0 1 {name=l13 lab=c4}
N 600 30 600 50 {lab=out}
C {lab_pin.sym} 600 50 0 1 {name=l14 lab=out}
N 630 30 650 30 {lab=gnd}
C {lab_pin.sym} 650 30 0 1 {name=l15 lab=gnd}
T {Lc/2 62.5 pH: end half-section
Q 15 at 20 GHz, cp 3 fF a section} 570 75 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -450 300 0 0 {name=C1 model=cap_cmim w=4.30e-6 l=4.30e-6 m=1 spiceprefix=X}
N -450 270 -450 250 {lab=c1}
C {lab_pin.sym} -450 250 0 1 {name=l16 lab=c1}
N -450 330 -450 350 {lab=gnd}
C {lab_pin.sym} -450 350 0 1 {name=l17 lab=gnd}
T {Cdr 28.4 fF: tap C equals
the base tap, T_c = T_b} -480 375 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -150 300 0 0 {name=C2 model=cap_cmim w=4.30e-6 l=4.30e-6 m=1 spiceprefix=X}
N -150 270 -150 250 {lab=c2}
C {lab_pin.sym} -150 250 0 1 {name=l18 lab=c2}
N -150 330 -150 350 {lab=gnd}
C {lab_pin.sym} -150 350 0 1 {name=l19 lab=gnd}
T {Cdr 28.4 fF: tap C equals
the base tap, T_c = T_b} -180 375 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 150 300 0 0 {name=C3 model=cap_cmim w=4.30e-6 l=4.30e-6 m=1 spiceprefix=X}
N 150 270 150 250 {lab=c3}
C {lab_pin.sym} 150 250 0 1 {name=l20 lab=c3}
N 150 330 150 350 {lab=gnd}
C {lab_pin.sym} 150 350 0 1 {name=l21 lab=gnd}
T {Cdr 28.4 fF: tap C equals
the base tap, T_c = T_b} 120 375 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 450 300 0 0 {name=C4 model=cap_cmim w=4.30e-6 l=4.30e-6 m=1 spiceprefix=X}
N 450 270 450 250 {lab=c4}
C {lab_pin.sym} 450 250 0 1 {name=l22 lab=c4}
N 450 330 450 350 {lab=gnd}
C {lab_pin.sym} 450 350 0 1 {name=l23 lab=gnd}
T {Cdr 28.4 fF: tap C equals
the base tap, T_c = T_b} 420 375 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -600 -300 0 0 {name=R1 w=10e-6 l=1.46e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N -600 -330 -600 -350 {lab=c0}
C {lab_pin.sym} -600 -350 0 1 {name=l24 lab=c0}
N -600 -270 -600 -250 {lab=ret}
C {lab_pin.sym} -600 -250 0 1 {name=l25 lab=ret}
T {Rb 45 Ohm: back termination, 50 Ohm
with the return's 5 Ohm} -630 -225 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -300 -300 0 0 {name=C5 model=cap_cmim w=163e-6 l=163e-6 m=1 spiceprefix=X}
N -300 -330 -300 -350 {lab=damp}
C {lab_pin.sym} -300 -350 0 1 {name=l26 lab=damp}
N -300 -270 -300 -250 {lab=gnd}
C {lab_pin.sym} -300 -250 0 1 {name=l27 lab=gnd}
T {Cz 40 pF = L_pin / Rz^2: the return
stays 5 Ohm; Rb carries no DC} -330 -225 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -600 -900 0 0 {name=R6 w=40e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N -600 -930 -600 -950 {lab=ret}
C {lab_pin.sym} -600 -950 0 1 {name=l42 lab=ret}
N -600 -870 -600 -850 {lab=damp}
C {lab_pin.sym} -600 -850 0 1 {name=l43 lab=damp}
T {Rz 5 Ohm: damps the on-chip part} -630 -825 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -300 -900 0 0 {name=R7 w=40e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 -930 -300 -950 {lab=ret}
C {lab_pin.sym} -300 -950 0 1 {name=l44 lab=ret}
N -300 -870 -300 -850 {lab=back}
C {lab_pin.sym} -300 -850 0 1 {name=l45 lab=back}
T {Rz 5 Ohm to the pin's external capacitor} -330 -825 0 0 0.25 0.25 {}
C {sg13g2_pr/inductor.sym} 0 -600 0 0 {name=L6 spiceprefix=X device=spiral l=40n q=15 fq=0.5e9 cp=40f format="@spiceprefix@name @pinlist spiral l=@l q=@q fq=@fq cp=@cp"}
N 0 -630 0 -650 {lab=vcol}
C {lab_pin.sym} 0 -650 0 1 {name=l28 lab=vcol}
N 0 -570 0 -550 {lab=feed}
C {lab_pin.sym} 0 -550 0 1 {name=l29 lab=feed}
N 30 -570 50 -570 {lab=gnd}
C {lab_pin.sym} 50 -570 0 1 {name=l32 lab=gnd}
T {Lch 40 nH: Q 15 at 0.5 GHz, 80 fF total;
hides the external choke above 1 GHz} -30 -525 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -900 0 0 {name=R5 w=2e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 0 -930 0 -950 {lab=vcol}
C {lab_pin.sym} 0 -950 0 1 {name=l46 lab=vcol}
N 0 -870 0 -850 {lab=feed}
C {lab_pin.sym} 0 -850 0 1 {name=l47 lab=feed}
T {Rch 500 Ohm across Lch: damps its series
resonance with the external choke's C} -30 -825 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R2 w=75e-6 l=0.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 0 -330 0 -350 {lab=feed}
C {lab_pin.sym} 0 -350 0 1 {name=l30 lab=feed}
N 0 -270 0 -250 {lab=choke}
C {lab_pin.sym} 0 -250 0 1 {name=l31 lab=choke}
T {Rdc 3 Ohm, 75 um wide for 30 mA: Vce
headroom at ss_hot; damps Lch's C against Liso} -30 -225 0 0 0.25 0.25 {}
C {sg13g2_pr/inductor.sym} 300 -300 0 0 {name=L7 spiceprefix=X device=spiral l=4n q=15 fq=5e9 cp=4f format="@spiceprefix@name @pinlist spiral l=@l q=@q fq=@fq cp=@cp"}
N 300 -330 300 -350 {lab=choke}
C {lab_pin.sym} 300 -350 0 1 {name=l33 lab=choke}
N 300 -270 300 -250 {lab=c0}
C {lab_pin.sym} 300 -250 0 1 {name=l34 lab=c0}
N 330 -270 350 -270 {lab=gnd}
C {lab_pin.sym} 350 -270 0 1 {name=l35 lab=gnd}
T {Liso 4 nH: Q 15 at 5 GHz
hides the choke C} 270 -225 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R3 w=2e-6 l=2.82e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 600 -330 600 -350 {lab=choke}
C {lab_pin.sym} 600 -350 0 1 {name=l36 lab=choke}
N 600 -270 600 -250 {lab=c0}
C {lab_pin.sym} 600 -250 0 1 {name=l37 lab=c0}
T {Rpar 400 Ohm: damps Liso
against the choke C} 570 -225 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 -600 0 0 {name=R4 w=40e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 300 -630 300 -650 {lab=vcc}
C {lab_pin.sym} 300 -650 0 1 {name=l38 lab=vcc}
N 300 -570 300 -550 {lab=bypass}
C {lab_pin.sym} 300 -550 0 1 {name=l39 lab=bypass}
T {Rdec 5 Ohm: damps the 1 nH lead} 270 -525 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 -600 0 0 {name=C6 model=cap_cmim w=163.3e-6 l=163.3e-6 m=1 spiceprefix=X}
N 600 -630 600 -650 {lab=bypass}
C {lab_pin.sym} 600 -650 0 1 {name=l40 lab=bypass}
N 600 -570 600 -550 {lab=gnd}
C {lab_pin.sym} 600 -550 0 1 {name=l41 lab=gnd}
T {Cdec 40 pF: vcc decoupling} 570 -525 0 0 0.25 0.25 {}
