# cdtwa datasheet

cdtwa is a 50 Ω capacitive-division traveling-wave amplifier in IHP SG13G2 for the receive path of a 100 Gb/s-class
optical receiver, placed after the TIA. It gives 9 to 12 dB of flat gain from 50 MHz to beyond 35 GHz from a single
2.25 to 2.75 V supply over -40 to 125 °C. Four npn13G2 cascode cells drive a lumped collector line from a lumped base
line. A series cap_cmim ahead of each cell divides its input capacitance (Agarwal et al., Sec. II, eqs. (3), (4)
and (7)); an rsil resistor across it and an rppd lower arm make the divider resistive below a few GHz, so the gain
holds from a few MHz up. Emitter degeneration of the cells makes the gain depend less on current, temperature and
the HBT's corner. A PTAT reference and a replica mirror set the cells' current, and the mirror's follower drives the
cells' bias return. The gain cells and the mirror (gain_row) are drawn in Magic; the lines, the bias blocks and the
spirals are schematics.

Every figure below names its run and says where it comes from: "extracted" means gain_row drawn and extracted with
its wiring capacitance (extracted (capacitance); section 8.8 gives the figures with its resistance too) and the other blocks as schematics, "schematic" means every block as a schematic, and "model"
means the behavioural model of section 6. Every bench carries the board parts of section 3.

## 1. Block diagram

```
            220 pF
 rfin ──┤├── in ──Lb/2── b1 ──Lb── b2 ──Lb── b3 ──Lb── b4 ──Lb/2── Rt ── term ──┤├ 220 pF    base_line
                         │         │         │         │
       ┌─────────────────┴─────────┴─────────┴─────────┴──┐  ┌─────────────┐ iref, ioff ┌───────────┐
       │ gain_row, drawn: 4 × gain_cell + bias_mirror     │  │ bias_mirror │◄───────────│ ptat_bias │
       │ cell: Cdiv ∥ R1 (rsil), R3 to bias, Cpad,        │◄─┤ follower,   │            └─────┬─────┘
       │       CE + R_E ∥ Ce, CB                          │  │ xrs → bias  │                  │ icas
       │                                                  │◄── vcas ── cascode_bias ◄────────┘
       └───────┬─────────┬─────────┬─────────┬────────────┘                ▲ senses c0 (RC)
               c1        c2        c3        c4
 back ─Rb─ c0 ──Lc/2── c1 ──Lc── c2 ──Lc── c3 ──Lc── c4 ──Lc/2── out ──┤├ 10 nF ── rfout     collector_line
 (10 nF)    └── Liso ── Rdc ── Lch ── vcol ── 1 µH board choke ── supply
```

## 2. Pins

The table lists the top cell's ports (hw/cdtwa.spice). DC levels are from `make review-run` (bench dcop at the five
corners, schematic).

| pin | DC level | function | board part |
|---|---|---|---|
| in | 0.80 to 0.93 V, the cells' base level | RF input, 50 Ω | connected directly, no bond wire; DC block, 220 pF broadband; never DC-coupled (a 0 V source turns the cells off, one 0.1 V above the pin triples their current) |
| out | V(c0), 1.7 to 2.5 V | RF output, 50 Ω, at the collector line's DC level | connected directly, no bond wire; DC block, 10 nF broadband |
| term | as in | return of the base line's far termination | 220 pF to gnd (C0G); never to gnd or another net; without it S21 reaches 13 dB at 50 MHz |
| back | as out | return of the collector line's back termination | 10 nF to gnd |
| vcol | supply | collector DC feed | 1 µH broadband choke from the supply, at most 0.2 pF across it |
| vcc | 2.25 to 2.75 V | supply of the bias and decoupling | the supply, through its lead |
| gnd | 0 V | ground | |

vcol must come from the same supply as vcc: from a higher rail the CE's Vce exceeds the 1.5 V row before any swing
(1.53 V at tt from 3.3 V, design review R5.5). The board choke's own capacitance sets the passband near 1 GHz: with
1 pF the least |S21| falls to 8.5 dB at 0.78 GHz (R5.6), so a broadband (conical) choke is required.

## 3. Application circuit and operating conditions

Every bench carries these board parts (hw/application.spice). Each part behind a low-frequency pin sits behind
0.5 nH and 0.1 Ω of bond wire; each capacitor carries its ESR and ESL. in and out carry no bond wire: every figure
holds with the DC blocks connected to them directly. A bond wire in series with in or out, like the low-frequency
pins', fails the passband, bandwidth, S11, S22 and μ rows.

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

## 4. Electrical characteristics

The table gives each figure at the five corners, extracted (capacitance) on the redrawn gain_row (section 8.8), from
`signoff run signoff/cdtwa.toml` (the same runs as CI). The mismatch table, sections 5 and 6 and the plots of section 7 (all but the layout) come from the
row before the redraw, except where they say otherwise; on the redrawn row bench model's tap characterisation
fails at four corners (signoff/pending, cdtwa:spec:model_agreement), and the mismatch figures are those of
signoff/pending.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S21 at 1 GHz (dB) | 9 to 12 | 10.26 | 10.34 | 10.20 | 10.40 | 10.01 |
| least / largest S21, 50 MHz-35 GHz (dB) | 9 to 12 (own) | 9.75 / 10.82 | 9.01 / 10.63 | 9.46 / 10.67 | 9.75 / 11.41 | 9.54 / 11.59 |
| flatness, 50 MHz-35 GHz (dB) | ≤ 3 (own) | 1.07 | 1.62 | 1.21 | 1.66 | 2.05 |
| f_low, 3 dB below the 10 GHz gain (MHz) | ≤ 50 (own) | 2.4 | 2.5 | 3.2 | 2.2 | 2.1 |
| 3 dB bandwidth (GHz) | ≥ 35 | 92.0 | 84.5 | 79.9 | > 100 | 97.6 |
| largest S11, 1-30 GHz (dB) | ≤ −7 | −12.3 | −10.9 | −10.1 | −14.9 | −14.2 |
| largest S22, 1-30 GHz (dB) | ≤ −7 | −24.7 | −19.7 | −18.5 | −20.0 | −20.1 |
| least μ, 0.1-100 GHz | ≥ 1.05 | 1.73 | 1.69 | 1.71 | 1.90 | 1.86 |
| NF at 20 GHz, from .noise (dB) | ≤ 9 | 5.48 | 4.99 | 6.69 | 4.67 | 6.26 |
| largest group-delay deviation 1-30 GHz, transistors (ps) | | 12.7 | 13.8 | 16.1 | 11.0 | 12.2 |
| transient gain, -20 dBm at 10 GHz (dB) | ≥ 9 | 9.73 | 9.34 | 9.96 | 9.70 | 9.96 |
| start-up settling (µs) | ≤ 15 | 12.42 | 12.61 | 12.65 | 12.60 | 12.12 |
| least bias loop phase margin (°) | ≥ 45 | 78.7 | 81.2 | 84.9 | 75.2 | 77.1 |
| base feed R3 over Cdiv's reactance at 1 GHz | ≥ 10 (own) | 0.93 | 1.12 | 1.12 | 0.77 | 0.77 |
| supply power (mW) | ≤ 80 at tt | 41.8 | | | | |

The group delay here is the transistors' (bench sp); section 6 gives the model's, which the specification's
±6 ps row judges. Device stress is judged at 2.75 V and both temperature ends, with the fundamental across the load
set within 0.05 dB of 0 dBm at 1 GHz and then at 20 GHz and checked to have settled (bench swing): the largest Vce of
any npn13G2, bias devices included, is 1.40 V (ff, -40 °C) against 1.5 V. The lowest frequency with gain, f_low, is
2.1 to 3.2 MHz; the term capacitor and the input block set it (section 3).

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

## 5. Large-signal and delay, transistors

The figures below come from `make large-signal`, which runs `signoff sim studies/large_signal.toml p1db sp model
--corner tt,ss_hot --samples 0 -j 3`, extracted. The other three corners were not run: the power sweep takes about
6.5 minutes a corner, outside CI. Section 6 compares them with the model's.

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
over 1-30 GHz is set below 3 GHz, where the delay falls from 22 ps at 1 GHz to its minimum and |S21| has a shallow
minimum just above it. On the redrawn row at tt (bench sp of `signoff run signoff/cdtwa.toml`, dut.s2p, 200 points a
decade) the group delay's minimum is 0.64 ps at 1.70 GHz and |S21|'s is 9.75 dB at 1.84 GHz, 0.5 dB below its 1 GHz
value. The model locates their cause (section 6.3).

## 6. Model

### 6.1 The model and its parameters

model/cdtwa.va (OpenVAF, module cdtwa_model, continuous-time) has cdtwa's pins and its topology with each cascode
replaced by a behavioural cell. It holds n sections (default 4, up to 8), each a base-line and a collector-line
spiral (L with the series R of its Q, cp at each end) and a cell: the divider Cdiv with R1 across it, R3 to the shared
bias return (300 Ω to the follower, 5 Ω with 40 pF to gnd), Cpad, then r_b into C_in and g_in, a lead-lag (tz, tp)
and a lag (tau), and the output current

    i = gm · Vx · tanh(v / Vx),   with g_o and C_o at the collector tap.

The terminations (45 Ω with 5 Ω to term or back and 5 Ω with 40 pF to gnd) and the collector feed (40 nH with
500 Ω across it, 3 Ω, 4 nH with 400 Ω across it) are as drawn. The model draws no supply current. Every parameter is
per tap.

Bench model (`rf/model.py`, one command bench with cell gain_row) makes the parameters at each corner from the very
netlists that signoff simulates there. The transistor amplifier's operating point gives each tap's base and collector
levels. A fixture of gain_row with its bias blocks holds every tap at those levels, and small-signal Y-matrices from b
to c at 1 to 30 GHz, one tap driven at a time, give C_in and r_b (at 20 GHz, after the divider is taken off), g_in
(1 GHz), gm, tz, tp and tau (a fit over 1 to 30 GHz), and g_o and C_o (20 GHz). A 20 GHz drive sweep at all four taps
gives the 1 dB compression amplitude, and Vx is the amplitude at the cell's drive node over 0.7127 (the 1 dB point
of tanh). The divider, the feeds, the terminations and the lines come from the leaves' devices, each kit resistor and
capacitor simulated alone at the corner, and the extracted row's wiring capacitance at each b goes to the base
tap. The bench writes the card (cdtwa_taps.spice) into its run folder and runs the model and the transistors with the
board parts. At every corner r_b, and at ff_cold g_in too, comes out negative, because the emitter capacitor makes the
HBT's input resistance negative with frequency; both are floored at 0 and the run says so (doc/failures.md 14.2).

### 6.2 Model against transistors

The table gives bench model's figures in `signoff run signoff/cdtwa.toml` (the same as `make plots`), at the five
corners. The transistors are extracted.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S21 at 20 GHz, model (dB) | | 10.12 | 9.29 | 9.75 | 10.56 | 10.79 |
| S21 at 20 GHz, extracted transistors (dB) | | 10.07 | 9.23 | 9.65 | 10.54 | 10.74 |
| model agreement, difference (dB) | ≤ 0.7 | 0.05 | 0.07 | 0.10 | 0.02 | 0.05 |
| group delay, largest deviation 1-30 GHz, model (ps) | ≤ 6 (stretch) | 13.0 | 14.1 | 16.4 | 10.1 | 12.5 |
| group delay, largest deviation 1-30 GHz, transistors (ps) | | 12.9 | 14.0 | 16.3 | 10.8 | 12.3 |
| output P1dB at 20 GHz, model (dBm) | ≥ 0 (stretch) | 5.72 | 2.57 | 8.65 | 3.75 | 9.36 |
| output P1dB at 20 GHz, transistors (dBm, section 5) | | 5.41 | | 5.11 | | |
| tap gm at low frequency (mS) | | 50.5 | 45.8 | 51.2 | 52.3 | 55.4 |
| tap Vx (mV) | | 198 | 154 | 280 | 152 | 274 |

Figure 1 below (`make plots`, doc/model.png) shows |S21| and the group delay of the model beside the transistors'. From 300 MHz to 35 GHz
the model follows the transistors' |S21| within 0.12 dB at tt and their group delay within 0.7 ps from 1 to 30 GHz.
Below 100 MHz it differs by up to 0.4 dB, where the mirror's follower, which the model takes as an AC ground behind
300 Ω, is no longer one.

The model's P1dB is 0.31 dB above the transistors' at tt and 3.5 dB above at ss_hot. The model compresses only in
the cells' transconductance (the tanh). The transistors at ss_hot, with 6.6 mA in each cell at 2.25 V, compress
first at the collector, where the line's swing takes the cascode's headroom, which the model does not carry. The
model's P1dB figures are therefore the model's, and the transistors' of section 5 are the ones to design with.

![Model against transistors at the five corners](model.png)

### 6.3 Group delay

The specification's ±6 ps group-delay row, on the model, is missed: 10.1 to 16.4 ps. The model shows where the
deviation comes from: the on-chip 40 nH feed resonates with the board choke's 0.2 pF in series with it to the supply
at 1.78 GHz, and on the redrawn row at tt (bench model, its model.s2p) the model's group delay has its minimum,
0.44 ps, at 1.70 GHz, below the resonance, and its |S21| its minimum at 1.86 GHz, above it (the transistors: 1.70 and
1.84 GHz). Runs of the model's sp deck at tt with one value
changed gave 9.5 ps with the feed's terminal capacitance at 1 fF, 6.7 ps with 200 to 250 Ω across the 40 nH in place
of 500 Ω, and 4.5 ps with an 80 nH feed. None of these was taken into the circuit in this revision, so the row stays
unmet and is printed in signoff/pending with these figures.

## 7. Typical performance

The figures below show |S21|, |S11| and |S22| at the five corners from 1 MHz to 100 GHz, the noise figure from
.noise and the transistors' group delay, extracted; the three come from `make plots` (doc/plots.py, from the runs of
bench sp and noise). The power sweep at 20 GHz, transistors solid and model dashed, comes from `make
plots-large-signal`, and the drawn core from `make layout-png`. Each plot names its run under it.

![S-parameters at the five corners](sparams.png)

![Noise figure at the five corners](noise.png)

![Group delay at the five corners](group_delay.png)

![Output power and gain against input power at 20 GHz](p1db.png)

## 8. Design

### 8.1 Blocks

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
| cdtwa_model | model/cdtwa.va | the behavioural model of section 6 |

### 8.2 Low-frequency end

With a plain capacitive divider the base node's only resistance is the HBT's r_in = β/gm, and the divider's
high-pass corner sat at 0.3 to 0.5 GHz (design review R4.1). Each divider is now compensated: R1 across Cdiv and R3
from the base to a decoupled return make the ratio R3/(R1 + R3) below a few GHz and Cdiv/(Cdiv + Cpad + C_in) above,
and the two meet at 10 GHz at tt. R_E divides C_in's spread over the corners by 1 + gm·R_E, and R1 in rsil lowers the
low-band ratio at the slow corners, where the high band is low. The base line's DC returns to its own pin (term),
so R1 carries no DC and the return of the dividers carries only their own current; that return needs no pin. The
collector's DC comes from the board through a choke, so no on-chip feed shunts the load below 300 MHz (R4.10): the
collector line's transimpedance is flat from 50 MHz (bench collector).

R3 is also each base's DC feed, and it misses the specification's rule that the feed far exceed the divider's
reactance at 1 GHz: R3 over 1/(2π·1 GHz·Cdiv) is 0.77 at ff_cold and ff_hot, 0.93 at tt and 1.12 at ss_cold and
ss_hot (row feed_ratio, at least 10, bench feed in `signoff run signoff/cdtwa.toml`, extracted), and the row stands unmet in
signoff/pending. With a feed of ten times the reactance (at least 6.5 kΩ) the base current drops up to 0.21 V at
ss_hot (β about 210, bench dcop on the schematic), which the mirror's follower cannot add at 2.25 V and which its reference, running at another
current density, does not replicate at every corner; four recorded attempts (doc/failures.md 16.1) each broke the
passband, the bias loop or the start-up, so R3 stays the divider's lower arm.

### 8.3 Changes from the InP HEMT design

cdtwa follows the cascode capacitive-division amplifier of "112-GHz, 157-GHz, and 180-GHz InP HEMT Traveling-Wave
Amplifiers" (Sec. II, eqs. (3)-(10); Sec. III, Fig. 6). The table below gives each change and its reason, and the
subsections after it give the evidence.

| HEMT design (Sec. II-III) | cdtwa | reason |
|---|---|---|
| HEMT cascode, gate bias through the gate line | npn13G2 cascode (CE Nx = 8 with R_E, CB Nx = 4), base bias through the divider's lower arm | an HBT draws base current and has a finite input resistance, so each base needs its own DC path, and that path must be part of the divider |
| M = Cdiv/(Cdiv + Cgs) (eq. (3)) | M ≈ 0.77 above a few GHz, R3/(R1 + R3) below | r_π shunts a purely capacitive divider and puts its corner near 0.5 GHz; the resistive arms hold the ratio down to a few MHz |
| gate line loss α_g = ω²M²C²r_i Z0/2 (eq. (4)) | r_i is the HBT's base resistance, divided by 1 + gm·R_E in its effect | the bandwidth stays set by the lines (f_B ≈ 127 GHz), above 80 GHz at every corner |
| coplanar-waveguide sections | lumped spirals (125 pH, Q = 15 at 20 GHz) and cap_cmim | the kit has no transmission-line or inductor models; hw/spiral.spice states L, Q and the terminal capacitance |
| C_dr = M·C_gs (eq. (5)) | Cdr 28.4 fF at each collector tap | the CB's output capacitance and the tap wiring take the rest of the 50 fF section |
| drain bias through the termination or a bias tee | collector DC from the board's choke at vcol, back termination returned to a board capacitor | an on-chip feed shunted the load below 300 MHz, and an on-chip return capacitor opened the termination below 100 MHz |
| fixed gate and cascode bias | PTAT reference, a replica mirror with a follower output, and a vcas regulator that follows V(c0) | gm_eff holds over -40 to 125 °C and the corners; vcas splits the collector voltage so the CE sits above the CB |
| termination resistors | rppd (+170 ppm/K) | rsil's +3100 ppm/K tilts the response by about 3 dB over temperature (DR11; section 8.5) |

### 8.4 Bias and r_e tracking

The cells' small-signal transconductance is that of the CE's intrinsic r_e = V_T/I_C in series with R_E. The PTAT
reference makes I_C rise with absolute temperature, so V_T/I_C, and with it gm·Z0, holds over temperature; R_E
(8 Ω, +170 ppm/K in rppd) then divides what the HBT's corner and the current's spread leave by 1 + gm·R_E. Over the
five corners the cell current spans 2.69 (ff_cold) to 6.55 mA (ss_hot), a factor of 2.4, while the tap's
transconductance at low frequency spans 45.8 to 55.4 mS (bench model, section 6.2) and S21 at 1 GHz 10.02 to
10.40 dB.

### 8.5 Terminations: rppd against rsil

rppd holds the terminations within ±10 % and +170 ppm/K. The table compares bench sp with the terminations (Rt and
Rb, 45 Ω with 5 Ω to their returns) in rppd, as drawn, and in rsil (2 µm × 11.6 µm), on the schematic, from `make
review-run` and `make rsil-study` (doc/review.md, section 2). With rsil's +3100 ppm/K the response tilts by several
dB over the corners and misses the bandwidth row at ss_hot and the gain row at ff_cold.

| corner | terminations | S21 1 GHz (dB) | 3 dB bandwidth (GHz) | flatness 50 MHz-35 GHz (dB) | S11 / S22 max (dB) |
|---|---|---|---|---|---|
| ss_hot | rppd | 10.23 | 84.9 | 1.06 | −11.5 / −21.9 |
| ss_hot | rsil | 12.09 | 23.3 | 3.35 | −8.2 / −13.5 |
| ff_cold | rppd | 10.42 | > 100 | 2.33 | −17.5 / −16.6 |
| ff_cold | rsil | 8.34 | > 100 | 4.01 | −13.3 / −13.9 |

### 8.6 Collector choke and DC blocks

The HEMT design feeds the drains through the termination or a bias tee. Here an on-chip feed shunted the load below
300 MHz, and an on-chip return capacitor opened the termination below 100 MHz (design review R4.10), so the collector
DC comes from the board through a 1 µH broadband choke at vcol, and both terminations return to board capacitors
(term, back). The input and output sit at the cells' base level and at the collector level, so both need DC blocks;
section 3 gives their values and why the input block and the term capacitor are kept at 220 pF. The choke's own
capacitance must stay at 0.2 pF or below (section 2).

### 8.7 Lumped spirals and their Q

The kit has no inductor model, so each line section is a lumped spiral (hw/spiral.spice): 125 pH with the series
resistance of Q = 15 at 20 GHz and 3 fF at each end. The table compares the line spirals at Q = 15 (as drawn,
`signoff run signoff/cdtwa.toml`) and at Q = 10 (`make q10-study`, which runs `signoff sim signoff/cdtwa.toml sp -D
lines=build/q10 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`), extracted, worst over the five corners.

| figure | limit | Q = 15 | Q = 10 |
|---|---|---|---|
| S21 at 1 GHz (dB) | 9 to 12 | 10.02 to 10.40 | 10.02 to 10.40 |
| 3 dB bandwidth (GHz) | ≥ 35 | 81.7 (ss_hot) | 80.4 (ss_hot) |
| least / largest S21, 50 MHz-35 GHz (dB) | 9 to 12 | 9.14 / 11.64 | 9.01 / 11.44 |
| flatness, 50 MHz-35 GHz (dB) | ≤ 3 | 2.09 | 1.87 |
| largest S11, 1-30 GHz (dB) | ≤ −7 | −10.4 | −10.7 |
| group delay, largest deviation 1-30 GHz, transistors (ps) | | 16.3 | 15.9 |

At Q = 10 every row still holds; the least |S21| at ss_cold keeps 0.01 dB of margin.

### 8.8 Layout of gain_row

gain_row (layout/gain_row.tcl, `make layout`) measures 1058 µm × 247 µm, 0.261 mm² (`signoff run
signoff/gain_row.toml`, figure gain_row.area_um2). From left to right: the 40 pF return capacitor (xcz, six MIM
strips) and xrz2 beside the left gnd pin; a dummy cell; the four cells at the lines' 100 µm tap pitch; a dummy cell;
the right gnd pin; the bias mirror. Each dummy cell repeats a cell's CE (Nx = 8), CB (Nx = 4) and passives with every
terminal on gnd, so that every cell has the same neighbours; the reference HBT (Nx = 1) stands at the row's centre,
between cells 2 and 3, with a dummy Nx = 1 unit in every other gap at the same place. Substrate-tap posts stand
45 µm either side of each tap and carry the MIMs' ground plates up to the ground mesh; R1 and R3 have dummy resistors
on both sides. Port labels stand only on the pins' metal; gnd has a TopMetal2 pin at each end of the row. The
ground mesh's two TopMetal2 bands (14.6 µm and 25.0 µm) stand 5.0 µm apart, the space that the SG13G2 Layout
Rules' recommended rule TM2.bR asks beside a line wider than 5 µm over a run of more than 50 µm (the bands run 84 µm
between the dummy columns' posts). The kit's KLayout deck, which signoff's drc runs, reported nothing for that rule
on a test layout of two such lines 4.5 µm apart, so layout/mesh_space.py measures it in the row's GDS and
tests/test_layout.py runs it (no space under the rule found in build/gain_row.gds, `make layout`).

Wiring is sized for the DC current at ss_hot (each CE 6.55 mA, the row 27.8 mA) with the limits of the SG13G2
Process Specification, section 2.15 (11 years at 105 °C) divided by 3, because the largest current flows at 125 °C
plus self-heating, where the same density lasts about 8 times less (Black, Ea ≈ 0.9 eV): Via1 to Via4 0.133 mA a cut,
TopVia1 0.47 mA, TopVia2 3.3 mA, Metal1 0.33 mA/µm, Metal2 to Metal5 0.67 mA/µm, TopMetal1 5 mA/µm, TopMetal2
5.3 mA/µm. The script states each path's current and figure in its `sized` table and stops if it draws an array
smaller; tests/test_layout.py reads the GDS and checks every path of every cell (CB collector 54 cuts a level for
50 needed, CE collector 124 Via1 cuts and 9.95 µm of Metal2, emitter 104 Via2 cuts and 9.96 µm of Metal3, ground
at least 104 cuts a level, the TopMetal2 mesh at least 6 µm for 28 mA). Every via is drawn as an array; the kit's
own cuts inside the devices are not counted.

The sign-off figures of this datasheet are "extracted (capacitance)": Magic extracts the wiring's capacitance and
not its resistance. `make rc-study` runs the sp, power and cell-current benches with the resistance extracted too
(studies/gain_row_rc.toml), against the same with capacitance only:

| corner | S21 at 1 GHz, c / rc (dB) | least S21, c / rc (dB) | largest S21, c / rc (dB) | cells' current, rc against c |
|---|---|---|---|---|
| tt | 10.26 / 9.84 | 9.75 / 9.31 | 10.82 / 10.43 | −6.8 to −9.8 % |
| ss_cold | 10.34 / 9.93 | 9.01 / 8.69 | 10.63 / 10.13 | −6.0 to −8.7 % |
| ss_hot | 10.20 / 9.83 | 9.46 / 9.08 | 10.67 / 10.26 | −9.1 to −11.9 % |
| ff_cold | 10.40 / 9.92 | 9.75 / 9.28 | 11.41 / 11.06 | −5.7 to −8.9 % |
| ff_hot | 10.02 / 9.61 | 9.54 / 9.11 | 11.59 / 11.14 | −7.5 to −10.7 % |

The targets (0.3 dB, 2 %) are missed, and the row `rc-study` stands in signoff/pending: the cells' current runs
5.7 to 11.9 % low and the least |S21| at ss_cold falls below 9 dB with the wiring's resistance counted. The
extraction finds about 1 Ω beside each R_E (8 Ω) and 78 Ω in series with xrs (300 Ω) on the bias feed
(doc/failures.md 15.3, 15.5). Until that is mended, the passband's low margin at ss_cold holds only on the
capacitance-extracted row.

![gain_row as drawn](gain_row_layout.png)

## 9. Limitations

- The passband under mismatch misses 9 to 12 dB in some samples (section 4); signoff/pending lists both rows with
  their attempts (doc/failures.md 5.1, 7.3, 10.7, 13.2, 13.3).
- Two of the ten ff_cold mismatch samples find no operating point on the extracted row (doc/failures.md 11.5).
- No row bounds supply rejection. A 0.25 V supply step reaches the 50 Ω load as a 117 mV pulse (bench supply, tt,
  design review R5.8), through the board choke and the collector line.
- ngspice prints "The temperature limiting function received NaN" in most operating points. It comes from the kit's
  npn13G2 self-heating limiter on an early Newton iterate (a lone npn13G2 with 100 kΩ to its base prints it too,
  doc/failures.md 7.2); every operating point converges afterwards.
- The model's group delay misses its ±6 ps stretch row (section 6.3).
- Each base's feed, R3, is 0.77 to 1.12 times the division capacitor's reactance at 1 GHz, where the specification
  asks it to far exceed it (section 8.2).

## 10. Verification status

The table lists what was run and what was not.

| item | state |
|---|---|
| every locked row of the specification, five corners, gain_row extracted | run by `signoff run signoff/cdtwa.toml`; met, but for the passband under mismatch and the group-delay stretch row |
| gain_row DRC, LVS, S21 at 1 GHz on the extracted core at the five corners | run by `signoff run signoff/gain_row.toml`; passed |
| passband, flatness and f_low from 50 MHz (own rows), five corners | run; met |
| base feed over the divider's reactance at 1 GHz (own row feed_ratio), five corners | run by bench feed; missed, 0.77 to 1.12 against 10 (section 8.2) |
| passband and start-up over 10 mismatch samples | run at the four outer corners (passband) and ff_cold (start-up); the passband leaves 9 to 12 dB in 6 samples (section 4) |
| model agreement at 20 GHz, model group delay and P1dB | run by bench model at the five corners (section 6) |
| planted faults: iref mirror doubled; Ce at a quarter of its size; Cdiv drawn at 22 % of its area | caught by the power row, the row s21_band_min (8.4 dB at ss_cold) and LVS |
| transistor P1dB at 20 GHz and group delay | run at tt and ss_hot by `make large-signal`; not run at the other three corners |
| the six crossings of the specification's ranges (`make crossings`, outside CI) | see doc/review.md, section 4 |
| line spirals at Q = 10 | run at the five corners by `make q10-study` (section 8.7) |
| supply-to-output transfer (bench supply) and a DC-coupled load (bench dcload) | recorded runs; no row bounds them |

## 11. References

- B. Agarwal et al., "112-GHz, 157-GHz, and 180-GHz InP HEMT Traveling-Wave Amplifiers", IEEE Trans. MTT, vol. 46,
  no. 12, Dec. 1998, Sec. II (eqs. (1)-(12)) and Sec. III.
- "The traveling-wave amplifier", lecture notes on artificial lines, TWA gain and line losses.
