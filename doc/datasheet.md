# cdtwa datasheet

cdtwa is a 50 Ω capacitive-division traveling-wave amplifier in IHP SG13G2 for the receive path of a 100 Gb/s-class
optical receiver, placed after the TIA. Four npn13G2 cascode cells drive a lumped collector line from a lumped base
line. A series cap_cmim ahead of each cell divides its input capacitance (Agarwal et al., Sec. II, eqs. (3), (4)
and (7)); an rsil resistor across it and an rppd lower arm make the divider resistive below a few GHz, so the gain
holds from a few MHz up. Emitter degeneration of the cells makes the gain depend less on current, temperature and
the HBT's corner. A PTAT reference and a replica mirror set the cells' current; the mirror's follower drives the
cells' bias return.

Every figure below names its run. "Extracted" means gain_row (the four cells and the mirror) drawn in Magic and
extracted with its wiring capacitance, the other blocks as schematics; every bench carries the board parts of
section 2.

## 1. Pins

The table lists the top cell's ports (hw/cdtwa.spice). DC levels are from `make review-run` (bench dcop at the five
corners, schematic).

| pin | DC level | function | board part |
|---|---|---|---|
| in | 0.80 to 0.93 V, the cells' base level | RF input, 50 Ω | DC block, 220 pF broadband; never DC-coupled (a 0 V source turns the cells off, one 0.1 V above the pin triples their current) |
| out | V(c0), 1.7 to 2.5 V | RF output, 50 Ω, at the collector line's DC level | DC block, 10 nF broadband |
| term | as in | return of the base line's far termination | 220 pF to gnd (C0G); never to gnd or another net; without it |S21| reaches 13 dB at 50 MHz |
| back | as out | return of the collector line's back termination | 10 nF to gnd |
| vcol | supply | collector DC feed | 1 µH broadband choke from the supply, at most 0.2 pF across it |
| vcc | 2.25 to 2.75 V | supply of the bias and decoupling | the supply, through its lead |
| gnd | 0 V | ground | |

vcol must come from the same supply as vcc: from a higher rail the CE's Vce exceeds the 1.5 V row before any swing
(1.53 V at tt from 3.3 V, design review R5.5). The board choke's own capacitance sets the passband near 1 GHz: with
1 pF the least |S21| falls to 8.5 dB at 0.78 GHz (R5.6), so a broadband (conical) choke is required.

## 2. Application circuit and operating conditions

Every bench carries these board parts (hw/application.spice). Each part behind a low-frequency pin sits behind
0.5 nH and 0.1 Ω of bond wire; each capacitor carries its ESR and ESL.

| part | value | model |
|---|---|---|
| input DC block | 220 pF | broadband, ESL 30 pH, ESR 0.1 Ω |
| output DC block | 10 nF | broadband, ESL 30 pH, ESR 0.1 Ω |
| term capacitor | 220 pF | C0G 0402, ESL 0.5 nH, ESR 0.1 Ω |
| back capacitor | 10 nF | X7R 0402, ESL 0.5 nH, ESR 0.1 Ω |
| collector choke | 1 µH | 0.5 Ω, 0.2 pF (self-resonant at 356 MHz), 5 kΩ loss |
| supply lead | 1 nH, 0.2 Ω | every bench |

The mirror charges the term capacitor and the input block through the dividers at start-up, so both are kept
small: with 1 nF on term, 1 nF on the dividers' return (then a pin) and a 470 pF block, start-up took 17.4 µs at
ss_cold, against 12.6 µs now (doc/failures.md 13.1).

| quantity | range |
|---|---|
| supply (vcc and the choke's supply) | 2.25 to 2.75 V |
| temperature | -40 to 125 °C |
| source and load | 50 Ω, behind the DC blocks |

The five corners that every row is judged at are the following.

| corner | MOS | resistors, capacitors, HBT | vdd (V) | temperature (°C) |
|---|---|---|---|---|
| tt | tt | typ | 2.5 | 27 |
| ss_cold | ss | wcs | 2.25 | -40 |
| ss_hot | ss | wcs | 2.25 | 125 |
| ff_cold | ff | bcs | 2.75 | -40 |
| ff_hot | ff | bcs | 2.75 | 125 |

## 3. Electrical characteristics

The table gives each figure at the five corners on the extracted core, from `signoff run signoff/cdtwa.toml` (the
same runs as CI).

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S21 at 1 GHz (dB) | 9 to 12 | 10.26 | 10.35 | 10.20 | 10.40 | 10.02 |
| least / largest S21, 50 MHz-35 GHz (dB) | 9 to 12 (own) | 9.76 / 10.86 | 9.14 / 10.64 | 9.55 / 10.63 | 9.80 / 11.50 | 9.55 / 11.64 |
| flatness, 50 MHz-35 GHz (dB) | ≤ 3 (own) | 1.10 | 1.49 | 1.08 | 1.70 | 2.09 |
| f_low, 3 dB below the 10 GHz gain (MHz) | ≤ 50 (own) | 2.4 | 2.6 | 3.2 | 2.2 | 2.1 |
| 3 dB bandwidth (GHz) | ≥ 35 | 94.2 | 87.4 | 81.7 | > 100 | 99.6 |
| largest S11, 1-30 GHz (dB) | ≤ −7 | −12.7 | −11.2 | −10.4 | −15.4 | −14.7 |
| largest S22, 1-30 GHz (dB) | ≤ −7 | −24.3 | −20.3 | −19.1 | −19.4 | −19.5 |
| least μ, 0.1-100 GHz | ≥ 1.05 | 1.81 | 1.74 | 1.77 | 2.06 | 2.03 |
| NF at 20 GHz, from .noise (dB) | ≤ 9 | 5.43 | 4.92 | 6.62 | 4.64 | 6.22 |
| group delay, mean / largest deviation 1-30 GHz (ps) | | 12.9 / 12.9 | 13.4 / 14.0 | 14.2 / 16.3 | 11.8 / 10.8 | 12.3 / 12.3 |
| transient gain, -20 dBm at 10 GHz (dB) | ≥ 9 | 9.79 | 9.41 | 10.02 | 9.76 | 10.02 |
| start-up settling (µs) | ≤ 15 | 12.43 | 12.60 | 12.65 | 12.61 | 12.12 |
| least bias loop phase margin (°) | ≥ 45 | 77.3 | 79.0 | 78.1 | 75.3 | 75.3 |
| supply power (mW) | ≤ 80 at tt | 41.8 | | | | |

The group delay is the transistors' (bench sp); the specification's ±6 ps row belongs to the model, which is not
built yet. Device stress is judged at 2.75 V and both temperature ends, with the fundamental across the load set
within 0.05 dB of 0 dBm at 1 GHz and then at 20 GHz and checked to have settled (bench swing): the largest Vce of any
npn13G2, bias devices included, is 1.40 V (ff, -40 °C) against 1.5 V.

Over ten fixed-seed mismatch samples of the same run, on the extracted core:

| figure | limit | corner | range over 10 samples | status |
|---|---|---|---|---|
| S21 at 1 GHz (dB) | 9 to 12 | tt | 10.01 to 11.17 | met |
| least S21, 50 MHz-35 GHz (dB) | ≥ 9 | ss_cold | 8.79 to 10.00 | missed in 4 of 10 |
| least S21, 50 MHz-35 GHz (dB) | ≥ 9 | ss_hot, ff_cold, ff_hot | 9.14 to 10.82 | met |
| largest S21, 50 MHz-35 GHz (dB) | ≤ 12 | ss_cold, ss_hot, ff_cold, ff_hot | 10.31 to 12.65 | missed in 2 of 38 (ff_cold, ff_hot) |
| start-up settling (µs) | ≤ 15 | ff_cold | 12.36 to 12.67 | met |

The sample above 12 dB at ff_hot runs 33 % more supply current than nominal; the reference HBT and the PTAT core
are the largest contributors to the cells' current spread (`make mismatch-groups`, doc/failures.md 13.2 and 13.3).
At ss_cold the corners leave only 0.14 dB for mismatch. Two of the ten ff_cold samples find no operating point on the
extracted row (doc/failures.md 11.5), so ff_cold rests on eight.

## 4. Typical performance

Figure 1 shows |S21|, |S11| and |S22| at the five corners from 1 MHz to 100 GHz, and Figure 2 the noise figure
from .noise; both come from `make plots` (doc/plots.py, which writes the two PNG files from the runs of bench sp
and noise on the extracted core). Figure 3 is the drawn core, from `make layout-png`.

![S-parameters at the five corners](sparams.png)

![Noise figure at the five corners](noise.png)

![gain_row as drawn](gain_row_layout.png)

### 4.1 Large-signal and delay, transistors

The figures below come from `make large-signal`, which runs `signoff sim signoff/cdtwa.toml p1db sp --corner
tt,ss_hot --samples 0 -j 2` on the extracted core with the board parts of section 2. The other three corners were
not run. The specification's P1dB and group-delay rows belong to the model, which is not built yet, so these are the
transistors' figures that it will be compared with.

| figure | tt | ss_hot |
|---|---|---|
| output P1dB at 20 GHz (dBm) | 5.41 | 5.11 |
| input P1dB at 20 GHz, available power (dBm) | −3.66 | −3.54 |
| small-signal gain at 20 GHz from the power sweep (dB) | 10.075 | 9.654 |
| S21 at 20 GHz, bench sp (dB) | 10.074 | 9.654 |
| group delay, mean over 1-30 GHz (ps) | 12.9 | 14.2 |
| group delay, largest deviation from the mean over 1-30 GHz (ps) | 12.9 | 16.3 |

Bench p1db drives the amplifier from a 50 Ω source at 20 GHz and steps the available power from −30 dBm until the
gain has fallen 1 dB. Each step is a transient from the operating point, and the fundamental across the 50 Ω load
comes from its cosine and sine integrals over two windows of ten periods, which must agree within 0.05 dB.
rf.compression fits the small-signal gain on the steps at least 15 dB below the compression point and interpolates
the 1 dB crossing. A compressing tone draws more average collector current, which the board's choke supplies only
after tens of ns: at −3 dBm c0 sags by 0.13 V (tt) and 0.05 V (ss_hot) within 4 ns, and the fundamental then
rises by 0.04 dB (tt) and 0.12 dB (ss_hot) up to 20 ns. Steps from 0.25 dB of compression on therefore run 20 ns.
Held for 60 ns (`signoff sim studies/p1db_hold.toml p1db_hold --corner tt,ss_hot --samples 0 -j 2`), the last step
(−3 dBm) moves by a further −0.015 dB (tt) and −0.012 dB (ss_hot) after 20 ns, while c0 is still 70 mV (tt) and
20 mV (ss_hot) below its idle level. The bias loops, with time constants of hundreds of ns and more, are not followed, so P1dB is
that of a tone held for 20 ns. The sweep stops at 1 dB of compression because further steps do not settle within
20 ns (at −1 dBm the two windows differed by more than 0.05 dB at both corners).

From 3 to 30 GHz the group delay stays within 12.1 to 14.5 ps at tt and 13.0 to 18.5 ps at ss_hot. The deviation
over 1-30 GHz is set below 3 GHz, where the delay falls from 22 ps at 1 GHz to about 0 ps near 1.7 GHz and |S21|
has a shallow minimum (9.76 dB at 1.8 GHz at tt, 0.5 dB below its 1 GHz value; Figure 4).

![Group delay at the five corners](group_delay.png)

![Output power and gain against input power at 20 GHz](p1db.png)

Figure 4 (group delay) comes from the same runs as Figure 1 (`make plots`), and Figure 5 from `make
plots-large-signal`, which draws doc/p1db.png from the run above.

## 5. Design

### 5.1 Blocks

The amplifier is built from the blocks below; leaves are xschem schematics and the levels above are SPICE.

| block | file | contents |
|---|---|---|
| gain_cell | hw/gain_cell.sch | Cdiv 300 fF with R1 149 Ω rsil across it, R3 499 Ω rppd to the bias return, Cpad 15 fF, CE npn13G2 Nx = 8 with R_E 8 Ω and 400 fF across it, CB Nx = 4, Rgx 40 Ω, 1 pF at the CB base |
| bias_mirror | hw/bias_mirror.sch | Nx = 1 reference fed through 4 × 4.25 kΩ from vb, ioff injected between the third and fourth, 10 pF integrator with 5.5 kΩ in series, op-amp against a 0.472·vcc divider, NMOS follower to vb |
| gain_row | hw/gain_row.spice | four cells and the mirror, xrs 300 Ω from vb to the return bias, 5 Ω with 40 pF to gnd; the drawn core |
| base_line | hw/base_line.sch | spirals 125 pH (half sections 62.5 pH), Rt 45 Ω rppd to term through 5 Ω, with 5 Ω and 40 pF to gnd |
| collector_line | hw/collector_line.sch | spirals as the base line, Cdr 28.4 fF, Rb 45 Ω to back as Rt, on-chip 40 nH with 500 Ω across it from vcol, Rdc 3 Ω, Liso 4 nH with 400 Ω, 40 pF + 5 Ω decoupling of vcc |
| ptat_bias | hw/ptat_bias.sch | 1:8 ΔVbe core, R_ptat 1.11 kΩ rppd, op-amp, start-up, iref about 1 mA, icas 6 µA, ioff about 2 µA with a 930 kΩ return |
| cascode_bias | hw/cascode_bias.sch | PMOS-pass regulator, target a replica Vbe plus half of V(c0) sensed through 60 kΩ and 5 pF |
| spiral | hw/spiral.spice | lumped spiral: L, series R for Q at fq, cp to gnd at each end |
| cdtwa | hw/cdtwa.spice | the top, with 5 fF from each tap to its spiral outside the drawn core |

### 5.2 Low-frequency end

With a plain capacitive divider the base node's only resistance is the HBT's r_in = β/gm, and the divider's
high-pass corner sat at 0.3 to 0.5 GHz (design review R4.1). Each divider is now compensated: R1 across Cdiv and R3
from the base to a decoupled return make the ratio R3/(R1 + R3) below a few GHz and Cdiv/(Cdiv + Cpad + C_in) above,
and the two meet at 10 GHz at tt. R_E divides C_in's spread over the corners by 1 + gm·R_E, and R1 in rsil lowers the
low-band ratio at the slow corners, where the high band is low. The base line's DC returns to its own pin (term),
so R1 carries no DC and the return of the dividers carries only their own current; that return needs no pin. The
collector's DC comes from the board through a choke, so no on-chip feed shunts the load below 300 MHz (R4.10): the
collector line's transimpedance is flat from 50 MHz (bench collector).

### 5.3 Changes from the InP HEMT design

cdtwa follows the cascode capacitive-division amplifier of "112-GHz, 157-GHz, and 180-GHz InP HEMT Traveling-Wave
Amplifiers" (Sec. II, eqs. (3)-(10); Sec. III, Fig. 6). The table below gives each change and its reason.

| HEMT design (Sec. II-III) | cdtwa | reason |
|---|---|---|
| HEMT cascode, gate bias through the gate line | npn13G2 cascode (CE Nx = 8 with R_E, CB Nx = 4), base bias through the divider's lower arm | an HBT draws base current and has a finite input resistance, so each base needs its own DC path, and that path must be part of the divider |
| M = Cdiv/(Cdiv + Cgs) (eq. (3)) | M ≈ 0.77 above a few GHz, R3/(R1 + R3) below | r_π shunts a purely capacitive divider and puts its corner near 0.5 GHz; the resistive arms hold the ratio down to a few MHz |
| gate line loss α_g = ω²M²C²r_i Z0/2 (eq. (4)) | r_i is the HBT's base resistance, divided by 1 + gm·R_E in its effect | the bandwidth stays set by the lines (f_B ≈ 127 GHz), above 80 GHz at every corner |
| coplanar-waveguide sections | lumped spirals (125 pH, Q = 15 at 20 GHz) and cap_cmim | the kit has no transmission-line or inductor models; hw/spiral.spice states L, Q and the terminal capacitance |
| C_dr = M·C_gs (eq. (5)) | Cdr 28.4 fF at each collector tap | the CB's output capacitance and the tap wiring take the rest of the 50 fF section |
| drain bias through the termination or a bias tee | collector DC from the board's choke at vcol, back termination returned to a board capacitor | an on-chip feed shunted the load below 300 MHz, and an on-chip return capacitor opened the termination below 100 MHz |
| fixed gate and cascode bias | PTAT reference, a replica mirror with a follower output, and a vcas regulator that follows V(c0) | gm_eff holds over -40 to 125 °C and the corners; vcas splits the collector voltage so the CE sits above the CB |
| termination resistors | rppd (+170 ppm/K) | rsil's +3100 ppm/K tilts the response by about 3 dB over temperature (DR11; section 5.4) |

### 5.4 Terminations

rppd holds the terminations within ±10 % and +170 ppm/K. With rsil in their place the response tilts by several dB
over the corners (`make rsil-study`; doc/review.md, section 2).

## 6. Verification status

The table lists what was run and what was not.

| item | state |
|---|---|
| every locked row of the specification but the model's, five corners, gain_row extracted | run by `signoff run signoff/cdtwa.toml`; all met |
| gain_row DRC, LVS, S21 at 1 GHz on the extracted core at the five corners | run by `signoff run signoff/gain_row.toml`; passed |
| passband, flatness and f_low from 50 MHz (own rows), five corners | run; met |
| passband and start-up over 10 mismatch samples | run at the four outer corners (passband) and ff_cold (start-up); the passband leaves 9 to 12 dB in 6 samples (section 3) |
| planted faults: iref mirror doubled; Cdiv drawn at 22 % of its area | caught by the power row and by LVS |
| the six crossings of the specification's ranges (`make crossings`, outside CI) | see doc/review.md, section 4 |
| supply-to-output transfer (bench supply) and a DC-coupled load (bench dcload) | recorded runs; no row bounds them |
| Verilog-A model, model agreement, group delay and P1dB on the model | not built |

## 7. References

- B. Agarwal et al., "112-GHz, 157-GHz, and 180-GHz InP HEMT Traveling-Wave Amplifiers", IEEE Trans. MTT, vol. 46,
  no. 12, Dec. 1998, Sec. II (eqs. (1)-(12)) and Sec. III.
- "The traveling-wave amplifier", lecture notes on artificial lines, TWA gain and line losses.
