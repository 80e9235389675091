v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
gain_cell.sch  --  degenerated cascode cell behind a compensated divider
============================================================} -900 -480 0 0 0.3 0.3 {}
C {iopin.sym} -880 -330 0 0 {name=p1 lab=b}
C {iopin.sym} -880 -290 0 0 {name=p2 lab=c}
C {iopin.sym} -880 -250 0 0 {name=p3 lab=vb}
C {iopin.sym} -880 -210 0 0 {name=p4 lab=vcas}
C {iopin.sym} -880 -170 0 0 {name=p5 lab=gnd}
C {iopin.sym} -880 -130 0 0 {name=p6 lab=x}
C {iopin.sym} -880 -90 0 0 {name=p7 lab=e}
C {iopin.sym} -880 -50 0 0 {name=p8 lab=mid}
T {x, e and mid are probe pins: the drawn row keeps their names} -860 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} -600 -150 0 0 {name=R1 w=1e-6 l=20.0e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N -600 -180 -600 -200 {lab=b}
C {lab_pin.sym} -600 -200 0 1 {name=l19 lab=b}
N -600 -120 -600 -100 {lab=x}
C {lab_pin.sym} -600 -100 0 1 {name=l20 lab=x}
T {R1 149 Ohm rsil across Cdiv: compensated divider;
its TC and corner against R3's lower the low band where the high band is low} -630 -75 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -300 -150 0 0 {name=R3 w=1e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 -180 -300 -200 {lab=vb}
C {lab_pin.sym} -300 -200 0 1 {name=l1 lab=vb}
N -300 -120 -300 -100 {lab=x}
C {lab_pin.sym} -300 -100 0 1 {name=l2 lab=x}
T {R3 499 Ohm to vb: divider's lower arm and base feed
well below r_in (3.8 kOhm at ss_hot), noise / M^2} -330 -75 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -150 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
N 20 -180 20 -200 {lab=c}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=c}
N -20 -150 -40 -150 {lab=cb}
C {lab_pin.sym} -40 -150 0 0 {name=l4 lab=cb}
N 20 -120 20 -100 {lab=mid}
C {lab_pin.sym} 20 -100 0 1 {name=l5 lab=mid}
N 20 -150 40 -150 {lab=gnd}
C {lab_pin.sym} 40 -150 0 1 {name=l6 lab=gnd}
T {CB Nx = 4: same current as the CE} -30 -75 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 -150 0 0 {name=R2 w=5e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 300 -180 300 -200 {lab=vcas}
C {lab_pin.sym} 300 -200 0 1 {name=l7 lab=vcas}
N 300 -120 300 -100 {lab=cb}
C {lab_pin.sym} 300 -100 0 1 {name=l8 lab=cb}
T {Rgx 40 Ohm: damps the shared vcas net} 270 -75 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -600 150 0 0 {name=C1 model=cap_cmim w=14.08e-6 l=14.08e-6 m=1 spiceprefix=X}
N -600 120 -600 100 {lab=b}
C {lab_pin.sym} -600 100 0 1 {name=l9 lab=b}
N -600 180 -600 200 {lab=x}
C {lab_pin.sym} -600 200 0 1 {name=l10 lab=x}
T {Cdiv 300 fF: M 0.77 against the heavier R_E,
matches R3 / (R1 + R3) at 10 GHz, tt} -630 225 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -300 150 0 0 {name=C2 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
N -300 120 -300 100 {lab=x}
C {lab_pin.sym} -300 100 0 1 {name=l11 lab=x}
N -300 180 -300 200 {lab=gnd}
C {lab_pin.sym} -300 200 0 1 {name=l12 lab=gnd}
T {Cpad 15 fF: dilutes C_in's spread} -330 225 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 150 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
N 20 120 20 100 {lab=mid}
C {lab_pin.sym} 20 100 0 1 {name=l13 lab=mid}
N -20 150 -40 150 {lab=x}
C {lab_pin.sym} -40 150 0 0 {name=l14 lab=x}
N 20 180 20 200 {lab=e}
C {lab_pin.sym} 20 200 0 1 {name=l15 lab=e}
N 20 150 40 150 {lab=gnd}
C {lab_pin.sym} 40 150 0 1 {name=l16 lab=gnd}
T {CE Nx = 8 below the mirror
reference's density} -30 225 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 450 0 0 {name=R4 w=24.89e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 0 420 0 400 {lab=e}
C {lab_pin.sym} 0 400 0 1 {name=l21 lab=e}
N 0 480 0 500 {lab=gnd}
C {lab_pin.sym} 0 500 0 1 {name=l22 lab=gnd}
T {R_E 8 Ohm: degeneration, C_in / (1 + gm R_E),
halves the corners' spread at 35 GHz; Widlar share of the bias law} -30 525 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 150 0 0 {name=C3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
N 300 120 300 100 {lab=cb}
C {lab_pin.sym} 300 100 0 1 {name=l17 lab=cb}
N 300 180 300 200 {lab=gnd}
C {lab_pin.sym} 300 200 0 1 {name=l18 lab=gnd}
T {Ccb 1 pF: CB base at RF ground} 270 225 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 450 0 0 {name=C4 model=cap_cmim w=16.28e-6 l=16.28e-6 m=1 spiceprefix=X}
N 300 420 300 400 {lab=e}
C {lab_pin.sym} 300 400 0 1 {name=l23 lab=e}
N 300 480 300 500 {lab=gnd}
C {lab_pin.sym} 300 500 0 1 {name=l24 lab=gnd}
T {Ce 400 fF across R_E: lifts the high band
that R_E's degeneration costs} 270 525 0 0 0.25 0.25 {}
