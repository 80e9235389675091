v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
bias_mirror.sch  reference mirror at a set Vce, driving vb
----------------------------------------------------------------} -640 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -600 -880 0 0 {name=p1 lab=iref}
C {iopin.sym} -600 -840 0 0 {name=p2 lab=vb}
C {iopin.sym} -600 -800 0 0 {name=p3 lab=vcas}
C {iopin.sym} -600 -760 0 0 {name=p4 lab=vcc}
C {iopin.sym} -600 -720 0 0 {name=p5 lab=gnd}
C {iopin.sym} -600 -680 0 0 {name=p6 lab=ioff}
T {reference} -340 -700 0 0 0.5 0.5 {}
T {level target} 620 -700 0 0 0.5 0.5 {}
T {op-amp} 1580 -700 0 0 0.5 0.5 {}
T {output} 3180 -700 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} -300 -600 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -630 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -320 -600 0 0 {name=l2 lab=base}
C {lab_pin.sym} -280 -570 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} -280 -600 0 1 {name=l4 lab=gnd}
T {Nx = 1: over twice a cell CE density, so r_e weighs more} -360 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -600 0 0 {name=R1 w=0.5u l=8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -630 0 1 {name=l5 lab=vb}
C {lab_pin.sym} 20 -570 0 1 {name=l6 lab=feed1}
T {R1 to R4: 4 x 4.25k, above the cells' 2.5k-equivalent feed;
the excess lifts vb where beta is low (slow, hot)} -40 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -320 0 0 {name=R2 w=0.5u l=8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -350 0 1 {name=l7 lab=feed1}
C {lab_pin.sym} 20 -290 0 1 {name=l8 lab=feed2}
T {as R1} -40 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -40 0 0 {name=R3 w=0.5u l=8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -70 0 1 {name=l9 lab=feed2}
C {lab_pin.sym} 20 -10 0 1 {name=l10 lab=ioff}
T {as R1} -40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 240 0 0 {name=R4 w=0.5u l=8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 210 0 1 {name=l11 lab=ioff}
C {lab_pin.sym} 20 270 0 1 {name=l12 lab=base}
T {as R1
ioff lifts the reference base by 12.7k x ioff} -40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -320 0 0 {name=C1 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} -300 -350 0 1 {name=l13 lab=iref}
C {lab_pin.sym} -300 -290 0 1 {name=l14 lab=czero}
T {10 pF: loop integrator, free of beta;
small, so it winds up little during the ramp} -360 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -40 0 0 {name=R15 w=0.5u l=10u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -70 0 1 {name=l98 lab=czero}
C {lab_pin.sym} -300 -10 0 1 {name=l99 lab=base}
T {5.5k in series with C1: a zero under the follower's
gate pole; mirror loop 75 deg or more} -360 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 660 -600 0 0 {name=R12 w=1u l=76u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -630 0 1 {name=l15 lab=vcc}
C {lab_pin.sym} 660 -570 0 1 {name=l16 lab=level}
T {R12, R13: level = 0.472 vcc, no path from c0;
near the cells' CE Vce at every corner} 600 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 660 -320 0 0 {name=R13 w=1u l=68u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -350 0 1 {name=l17 lab=level}
C {lab_pin.sym} 660 -290 0 1 {name=l18 lab=gnd}
T {94k: 12 uA divider, ratio matched} 600 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 -320 0 0 {name=C5 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 980 -350 0 1 {name=l19 lab=level}
C {lab_pin.sym} 980 -290 0 1 {name=l20 lab=gnd}
T {1.9 pF: supply ripple, 0.1 us} 920 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 -600 0 0 {name=R7 w=0.5u l=619u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 -630 0 1 {name=l27 lab=vcc}
C {lab_pin.sym} 1620 -570 0 1 {name=l28 lab=bias}
T {318k: 5 uA bias} 1560 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -320 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -350 0 1 {name=l29 lab=bias}
C {lab_pin.sym} 1600 -320 0 0 {name=l30 lab=bias}
C {lab_pin.sym} 1640 -290 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 1640 -320 0 1 {name=l32 lab=gnd}
T {bias diode} 1560 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 -320 0 0 {name=M2 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -350 0 1 {name=l33 lab=vcc}
C {lab_pin.sym} 1920 -320 0 0 {name=l34 lab=level}
C {lab_pin.sym} 1960 -290 0 1 {name=l35 lab=source1}
C {lab_pin.sym} 1960 -320 0 1 {name=l36 lab=gnd}
T {pair, weak inversion} 1880 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 -320 0 0 {name=M3 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -350 0 1 {name=l37 lab=diode}
C {lab_pin.sym} 2240 -320 0 0 {name=l38 lab=iref}
C {lab_pin.sym} 2280 -290 0 1 {name=l39 lab=source2}
C {lab_pin.sym} 2280 -320 0 1 {name=l40 lab=gnd}
T {equal to M2} 2200 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1940 -40 0 0 {name=R8 w=0.5u l=15u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1940 -70 0 1 {name=l41 lab=source1}
C {lab_pin.sym} 1940 -10 0 1 {name=l42 lab=tail}
T {7.9k: sets the loop gain} 1880 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2260 -40 0 0 {name=R9 w=0.5u l=15u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2260 -70 0 1 {name=l43 lab=source2}
C {lab_pin.sym} 2260 -10 0 1 {name=l44 lab=tail}
T {equal to R8} 2200 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 240 0 0 {name=M4 l=4u w=17.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 210 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 2240 240 0 0 {name=l46 lab=bias}
C {lab_pin.sym} 2280 270 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 2280 240 0 1 {name=l48 lab=gnd}
T {4.4 x M1: 22 uA tail} 2200 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2580 -600 0 0 {name=R10 w=0.5u l=12.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2580 -630 0 1 {name=l49 lab=vcc}
C {lab_pin.sym} 2580 -570 0 1 {name=l50 lab=diode_source}
T {6.5k: widens the mirror range for ss_hot} 2520 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -320 0 0 {name=M5 l=0.5u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -350 0 1 {name=l51 lab=diode_source}
C {lab_pin.sym} 2560 -320 0 0 {name=l52 lab=diode}
C {lab_pin.sym} 2600 -290 0 1 {name=l53 lab=diode}
C {lab_pin.sym} 2600 -320 0 1 {name=l54 lab=vcc}
T {M6 / 4, weak inversion} 2520 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 -320 0 0 {name=R11 w=0.5u l=1.7u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -350 0 1 {name=l55 lab=diode}
C {lab_pin.sym} 2900 -290 0 1 {name=l56 lab=amp_out}
T {1k: loop probe point} 2840 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 -320 0 0 {name=M6 l=0.5u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3240 -350 0 1 {name=l57 lab=vcc}
C {lab_pin.sym} 3200 -320 0 0 {name=l58 lab=amp_out}
C {lab_pin.sym} 3240 -290 0 1 {name=l59 lab=vg}
C {lab_pin.sym} 3240 -320 0 1 {name=l60 lab=vcc}
T {M6 at M5's current density: the op-amp's balance,
and with it every corner's cell current, holds} 3160 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 -40 0 0 {name=M7 l=4u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3240 -70 0 1 {name=l61 lab=vb}
C {lab_pin.sym} 3200 -40 0 0 {name=l62 lab=bias}
C {lab_pin.sym} 3240 -10 0 1 {name=l63 lab=gnd}
C {lab_pin.sym} 3240 -40 0 1 {name=l64 lab=gnd}
T {bleed, 3.75 x M1: 19 uA} 3160 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3540 -40 0 0 {name=C4 model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {lab_pin.sym} 3540 -70 0 1 {name=l65 lab=vb}
C {lab_pin.sym} 3540 -10 0 1 {name=l66 lab=gnd}
T {3 pF: vb decoupling} 3480 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3860 -320 0 0 {name=R14 w=0.5u l=400u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3860 -350 0 1 {name=l67 lab=vg}
C {lab_pin.sym} 3860 -290 0 1 {name=l68 lab=gnd}
T {208k: sets M6's current and vg = vb + Vgs(M8)} 3800 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3860 -600 0 0 {name=M8 l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 -630 0 1 {name=l69 lab=vcc}
C {lab_pin.sym} 3840 -600 0 0 {name=l70 lab=vg}
C {lab_pin.sym} 3880 -570 0 1 {name=l71 lab=vb}
C {lab_pin.sym} 3880 -600 0 1 {name=l72 lab=gnd}
T {follower: low-impedance vb, mA to charge the board's
term and input capacitors through the dividers at power-up} 3800 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 240 0 0 {name=M9 l=0.5u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 210 0 1 {name=l73 lab=iref}
C {lab_pin.sym} -320 240 0 0 {name=l74 lab=bias}
C {lab_pin.sym} -280 270 0 1 {name=l75 lab=gnd}
C {lab_pin.sym} -280 240 0 1 {name=l76 lab=iref}
T {clamp: iref at most bias + |Vgs|, less integrator wind-up;
off by 0.3 V or more once running} -360 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3860 -40 0 0 {name=M10 l=0.5u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 -70 0 1 {name=l77 lab=vb}
C {lab_pin.sym} 3840 -40 0 0 {name=l78 lab=vg}
C {lab_pin.sym} 3880 -10 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 3880 -40 0 1 {name=l80 lab=vb}
T {pulls vb down when vg falls below vb - |Vt|; off running} 3800 10 0 0 0.2 0.2 {}
