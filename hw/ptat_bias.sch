v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ptat_bias.sch  delta-Vbe PTAT reference with start-up
----------------------------------------------------------------} -640 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -600 -880 0 0 {name=p1 lab=vcc}
C {iopin.sym} -600 -840 0 0 {name=p2 lab=gnd}
C {iopin.sym} -600 -800 0 0 {name=p3 lab=iref}
C {iopin.sym} -600 -760 0 0 {name=p4 lab=icas}
C {iopin.sym} -600 -720 0 0 {name=p5 lab=ioff}
T {core} -340 -700 0 0 0.5 0.5 {}
T {outputs} 300 -700 0 0 0.5 0.5 {}
T {op-amp} 1260 -700 0 0 0.5 0.5 {}
T {start-up} 1260 170 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -600 0 0 {name=M1 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -630 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -320 -600 0 0 {name=l2 lab=amp_out}
C {lab_pin.sym} -280 -570 0 1 {name=l3 lab=branch_a}
C {lab_pin.sym} -280 -600 0 1 {name=l4 lab=vcc}
T {50 uA at W/L 10, L 2u for matching} -360 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -600 0 0 {name=M2 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -630 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 0 -600 0 0 {name=l6 lab=amp_out}
C {lab_pin.sym} 40 -570 0 1 {name=l7 lab=branch_b}
C {lab_pin.sym} 40 -600 0 1 {name=l8 lab=vcc}
T {equal to M1} -40 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 -320 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -350 0 1 {name=l9 lab=branch_a}
C {lab_pin.sym} -320 -320 0 0 {name=l10 lab=branch_a}
C {lab_pin.sym} -280 -290 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} -280 -320 0 1 {name=l12 lab=gnd}
T {unit emitter} -360 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -320 0 0 {name=R1 w=2u l=8.31u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -350 0 1 {name=l13 lab=branch_b}
C {lab_pin.sym} 20 -290 0 1 {name=l14 lab=array}
T {1.11k: ln(8) VT / R = 50.8 uA at 27 C} -40 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 -40 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -70 0 1 {name=l15 lab=array}
C {lab_pin.sym} -320 -40 0 0 {name=l16 lab=array}
C {lab_pin.sym} -280 -10 0 1 {name=l17 lab=gnd}
C {lab_pin.sym} -280 -40 0 1 {name=l18 lab=gnd}
T {Q2 to Q9: eight units, ratio 8} -360 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 20 -40 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 40 -70 0 1 {name=l19 lab=array}
C {lab_pin.sym} 0 -40 0 0 {name=l20 lab=array}
C {lab_pin.sym} 40 -10 0 1 {name=l21 lab=gnd}
C {lab_pin.sym} 40 -40 0 1 {name=l22 lab=gnd}
T {of eight} -40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 340 -40 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 360 -70 0 1 {name=l23 lab=array}
C {lab_pin.sym} 320 -40 0 0 {name=l24 lab=array}
C {lab_pin.sym} 360 -10 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} 360 -40 0 1 {name=l26 lab=gnd}
T {of eight} 280 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 660 -40 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 -70 0 1 {name=l27 lab=array}
C {lab_pin.sym} 640 -40 0 0 {name=l28 lab=array}
C {lab_pin.sym} 680 -10 0 1 {name=l29 lab=gnd}
C {lab_pin.sym} 680 -40 0 1 {name=l30 lab=gnd}
T {of eight} 600 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 240 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 210 0 1 {name=l31 lab=array}
C {lab_pin.sym} -320 240 0 0 {name=l32 lab=array}
C {lab_pin.sym} -280 270 0 1 {name=l33 lab=gnd}
C {lab_pin.sym} -280 240 0 1 {name=l34 lab=gnd}
T {of eight} -360 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 20 240 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 40 210 0 1 {name=l35 lab=array}
C {lab_pin.sym} 0 240 0 0 {name=l36 lab=array}
C {lab_pin.sym} 40 270 0 1 {name=l37 lab=gnd}
C {lab_pin.sym} 40 240 0 1 {name=l38 lab=gnd}
T {of eight} -40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 340 240 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 360 210 0 1 {name=l39 lab=array}
C {lab_pin.sym} 320 240 0 0 {name=l40 lab=array}
C {lab_pin.sym} 360 270 0 1 {name=l41 lab=gnd}
C {lab_pin.sym} 360 240 0 1 {name=l42 lab=gnd}
T {of eight} 280 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 660 240 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 210 0 1 {name=l43 lab=array}
C {lab_pin.sym} 640 240 0 0 {name=l44 lab=array}
C {lab_pin.sym} 680 270 0 1 {name=l45 lab=gnd}
C {lab_pin.sym} 680 240 0 1 {name=l46 lab=gnd}
T {of eight} 600 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -600 0 0 {name=M3 l=2u w=400u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -630 0 1 {name=l47 lab=vcc}
C {lab_pin.sym} 320 -600 0 0 {name=l48 lab=amp_out}
C {lab_pin.sym} 360 -570 0 1 {name=l49 lab=iref}
C {lab_pin.sym} 360 -600 0 1 {name=l50 lab=vcc}
T {20 units: iref 1.02 mA at 27 C} 280 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -600 0 0 {name=M4 l=2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -630 0 1 {name=l51 lab=vcc}
C {lab_pin.sym} 640 -600 0 0 {name=l52 lab=amp_out}
C {lab_pin.sym} 680 -570 0 1 {name=l53 lab=icas}
C {lab_pin.sym} 680 -600 0 1 {name=l54 lab=vcc}
T {unit / 8: icas 6 uA keeps the CE
below the vce row at ff_cold} 600 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -600 0 0 {name=M14 l=4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 1 {name=l97 lab=vcc}
C {lab_pin.sym} 960 -600 0 0 {name=l98 lab=amp_out}
C {lab_pin.sym} 1000 -570 0 1 {name=l99 lab=ioff}
C {lab_pin.sym} 1000 -600 0 1 {name=l100 lab=vcc}
T {unit / 17: ioff holds the cells near
half the reference density} 920 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 -320 0 0 {name=R4 w=0.5u l=450u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -350 0 1 {name=l101 lab=ioff}
C {lab_pin.sym} 980 -290 0 1 {name=l102 lab=sink1}
T {R4 to R7: 930k draw a Vbe share of
ioff back, so ioff grows faster than T} 920 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 -40 0 0 {name=R5 w=0.5u l=450u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -70 0 1 {name=l103 lab=sink1}
C {lab_pin.sym} 980 -10 0 1 {name=l104 lab=sink2}
T {of four} 920 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 240 0 0 {name=R6 w=0.5u l=450u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 210 0 1 {name=l105 lab=sink2}
C {lab_pin.sym} 980 270 0 1 {name=l106 lab=sink3}
T {of four} 920 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 520 0 0 {name=R7 w=0.5u l=450u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 490 0 1 {name=l107 lab=sink3}
C {lab_pin.sym} 980 550 0 1 {name=l108 lab=gnd}
T {of four} 920 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -600 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 1 {name=l55 lab=vcc}
C {lab_pin.sym} 1280 -600 0 0 {name=l56 lab=amp_out}
C {lab_pin.sym} 1320 -570 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 1320 -600 0 1 {name=l58 lab=vcc}
T {unit / 5: 10 uA tail} 1240 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -320 0 0 {name=M6 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -350 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 1280 -320 0 0 {name=l60 lab=branch_a}
C {lab_pin.sym} 1320 -290 0 1 {name=l61 lab=mirror}
C {lab_pin.sym} 1320 -320 0 1 {name=l62 lab=vcc}
T {input pair: 160 um2, 0.4 mV offset} 1240 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -320 0 0 {name=M7 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -350 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 1600 -320 0 0 {name=l64 lab=branch_b}
C {lab_pin.sym} 1640 -290 0 1 {name=l65 lab=stage1}
C {lab_pin.sym} 1640 -320 0 1 {name=l66 lab=vcc}
T {equal to M6} 1560 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -40 0 0 {name=M8 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 1 {name=l67 lab=mirror}
C {lab_pin.sym} 1280 -40 0 0 {name=l68 lab=mirror}
C {lab_pin.sym} 1320 -10 0 1 {name=l69 lab=gnd}
C {lab_pin.sym} 1320 -40 0 1 {name=l70 lab=gnd}
T {load mirror, long L for gain} 1240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -40 0 0 {name=M9 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -70 0 1 {name=l71 lab=stage1}
C {lab_pin.sym} 1600 -40 0 0 {name=l72 lab=mirror}
C {lab_pin.sym} 1640 -10 0 1 {name=l73 lab=gnd}
C {lab_pin.sym} 1640 -40 0 1 {name=l74 lab=gnd}
T {equal to M8} 1560 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 -40 0 0 {name=M10 l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -70 0 1 {name=l75 lab=amp_out}
C {lab_pin.sym} 1920 -40 0 0 {name=l76 lab=stage1}
C {lab_pin.sym} 1960 -10 0 1 {name=l77 lab=gnd}
C {lab_pin.sym} 1960 -40 0 1 {name=l78 lab=gnd}
T {2.5 x M9 at 2.5 x current} 1880 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1940 -600 0 0 {name=R2 w=0.5u l=190u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1940 -630 0 1 {name=l79 lab=vcc}
C {lab_pin.sym} 1940 -570 0 1 {name=l80 lab=amp_out}
T {98k: 12 uA second stage} 1880 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2260 -320 0 0 {name=R3 w=0.5u l=10u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2260 -350 0 1 {name=l81 lab=amp_out}
C {lab_pin.sym} 2260 -290 0 1 {name=l82 lab=miller}
T {5.3k: moves the Miller zero left} 2200 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2260 -40 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2260 -70 0 1 {name=l83 lab=miller}
C {lab_pin.sym} 2260 -10 0 1 {name=l84 lab=stage1}
T {1.9 pF: crossover 0.5 MHz} 2200 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 240 0 0 {name=M11 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 210 0 1 {name=l85 lab=vcc}
C {lab_pin.sym} 1280 240 0 0 {name=l86 lab=gnd}
C {lab_pin.sym} 1320 270 0 1 {name=l87 lab=start}
C {lab_pin.sym} 1320 240 0 1 {name=l88 lab=vcc}
T {long: below 1 uA once running} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 240 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 210 0 1 {name=l89 lab=start}
C {lab_pin.sym} 1600 240 0 0 {name=l90 lab=branch_a}
C {lab_pin.sym} 1640 270 0 1 {name=l91 lab=gnd}
C {lab_pin.sym} 1640 240 0 1 {name=l92 lab=gnd}
T {core on: holds start low} 1560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 240 0 0 {name=M13 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 210 0 1 {name=l93 lab=amp_out}
C {lab_pin.sym} 1920 240 0 0 {name=l94 lab=start}
C {lab_pin.sym} 1960 270 0 1 {name=l95 lab=gnd}
C {lab_pin.sym} 1960 240 0 1 {name=l96 lab=gnd}
T {pulls the gates down at power-up} 1880 290 0 0 0.2 0.2 {}
