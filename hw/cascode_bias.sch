v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
cascode_bias.sch  vcas regulator tracking c0 and Vbe
----------------------------------------------------------------} -640 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -600 -880 0 0 {name=p1 lab=vcc}
C {iopin.sym} -600 -840 0 0 {name=p2 lab=gnd}
C {iopin.sym} -600 -800 0 0 {name=p3 lab=icas}
C {iopin.sym} -600 -760 0 0 {name=p4 lab=vcas}
C {iopin.sym} -600 -720 0 0 {name=p5 lab=c0}
T {target} -340 -700 0 0 0.5 0.5 {}
T {op-amp} 940 -700 0 0 0.5 0.5 {}
T {pass device} 1580 -700 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} -300 -600 0 0 {name=R1 w=0.5u l=116.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -630 0 1 {name=l1 lab=c0}
C {lab_pin.sym} -300 -570 0 1 {name=l2 lab=icas}
T {60k: senses c0 through at least 50k} -360 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -320 0 0 {name=R2 w=0.5u l=116.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -350 0 1 {name=l3 lab=icas}
C {lab_pin.sym} -300 -290 0 1 {name=l4 lab=gnd}
T {60k: half of c0; icas adds 0.18 V} -360 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 20 -320 0 0 {name=C1 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l5 lab=icas}
C {lab_pin.sym} 20 -290 0 1 {name=l6 lab=gnd}
T {5 pF: filter corner 1 MHz} -40 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 340 -600 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 360 -630 0 1 {name=l7 lab=vcas}
C {lab_pin.sym} 320 -600 0 0 {name=l8 lab=vcas}
C {lab_pin.sym} 360 -570 0 1 {name=l9 lab=replica}
C {lab_pin.sym} 360 -600 0 1 {name=l10 lab=gnd}
T {replica CB Vbe, Vce = Vbe} 280 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 -320 0 0 {name=R3 w=0.5u l=97u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -350 0 1 {name=l11 lab=replica}
C {lab_pin.sym} 340 -290 0 1 {name=l12 lab=gnd}
T {50k: 25 uA replica current} 280 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -320 0 0 {name=M1 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -350 0 1 {name=l13 lab=mirror}
C {lab_pin.sym} 960 -320 0 0 {name=l14 lab=replica}
C {lab_pin.sym} 1000 -290 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1000 -320 0 1 {name=l16 lab=gnd}
T {pair, weak inversion} 920 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -320 0 0 {name=M2 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -350 0 1 {name=l17 lab=amp_out}
C {lab_pin.sym} 1280 -320 0 0 {name=l18 lab=icas}
C {lab_pin.sym} 1320 -290 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1320 -320 0 1 {name=l20 lab=gnd}
T {equal to M1} 1240 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -600 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 1 {name=l21 lab=vcc}
C {lab_pin.sym} 960 -600 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 1000 -570 0 1 {name=l23 lab=mirror}
C {lab_pin.sym} 1000 -600 0 1 {name=l24 lab=vcc}
T {load mirror} 920 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -600 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} 1280 -600 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 1320 -570 0 1 {name=l27 lab=amp_out}
C {lab_pin.sym} 1320 -600 0 1 {name=l28 lab=vcc}
T {equal to M3} 1240 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 -40 0 0 {name=R4 w=0.5u l=240u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -70 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 980 -10 0 1 {name=l30 lab=gnd}
T {123k: 2 to 6 uA tail} 920 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -600 0 0 {name=M5 l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -630 0 1 {name=l31 lab=vcc}
C {lab_pin.sym} 1920 -600 0 0 {name=l32 lab=amp_out}
C {lab_pin.sym} 1960 -570 0 1 {name=l33 lab=vcas}
C {lab_pin.sym} 1960 -600 0 1 {name=l34 lab=vcc}
T {wide: 140 uA at 0.25 V Vsd (ss_cold)} 1880 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1940 -320 0 0 {name=R5 w=0.5u l=77.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1940 -350 0 1 {name=l35 lab=vcas}
C {lab_pin.sym} 1940 -290 0 1 {name=l36 lab=gnd}
T {40k bleed: vcas can sink} 1880 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 -320 0 0 {name=R6 w=0.5u l=3.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 -350 0 1 {name=l37 lab=amp_out}
C {lab_pin.sym} 1620 -290 0 1 {name=l38 lab=miller}
T {2k: moves the Miller zero left} 1560 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1620 -40 0 0 {name=C2 model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 1 {name=l39 lab=miller}
C {lab_pin.sym} 1620 -10 0 1 {name=l40 lab=vcas}
T {3 pF Miller} 1560 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2260 -320 0 0 {name=C3 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2260 -350 0 1 {name=l41 lab=vcas}
C {lab_pin.sym} 2260 -290 0 1 {name=l42 lab=gnd}
T {10 pF: vcas decoupling} 2200 -270 0 0 0.2 0.2 {}
