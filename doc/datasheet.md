# cdtwa datasheet

cdtwa is a 50 Ω capacitive-division traveling-wave amplifier in IHP SG13G2 for the receive path of a 100 Gb/s-class
optical receiver. Four npn13G2 cascode cells drive a lumped collector line from a lumped base line; a series
cap_cmim ahead of each cell divides its input capacitance by M ≈ 0.40, which cuts the base line's loss that grows
as f² (Agarwal et al., Sec. II, eqs. (3), (4) and (7)). A PTAT reference and a mirror whose reference runs at twice
the cells' current density set the cell current, so the cells' gm_eff holds against temperature and against the
HBT's emitter-resistance corner.

Every figure here comes from the schematic with wire-load estimates, simulated in ngspice by the sign-off command;
each section names the command and the corners. No layout is drawn or extracted yet.

## 1. Pins

The table lists the top cell's ports (hw/cdtwa.spice).

| pin | DC level | function |
|---|---|---|
| in | 0 V | RF input, 50 Ω; terminated to gnd by Rt at the base line's far end, so a source with a DC offset needs a DC block |
| out | V(c0), 1.5 to 2.5 V | RF output, 50 Ω; sits at the collector line's DC level and needs an external DC block (10 nF in every bench) or a termination near that level |
| vcc | 2.25 to 2.75 V | supply; every bench feeds it through 1 nH and 0.2 Ω |
| gnd | 0 V | ground |

Two consequences of the DC-coupled output were run with `signoff sim signoff/cdtwa.toml supply dcload --corner
tt,ss_hot --samples 0`. A 50 Ω load DC-coupled to 0 V (bench dcload) pulls V(c0) to 1.00 V at ss_hot, where the
cascode nears saturation and the least |S21| from 1 to 35 GHz falls from 9.16 to 7.56 dB, and it raises the supply
power at tt to 107 mW. The supply also reaches out through the choke (bench supply): from the supply pin to the
50 Ω load behind the external block the transfer is −6.4 dB at 1 MHz, −2.9 dB at 10 MHz, −7.8 dB at 100 MHz and
−16.5 dB at 1 GHz at tt, so supply noise in that range must be held below the output's noise floor by the
application.

## 2. Operating conditions

| quantity | range |
|---|---|
| supply | 2.25 to 2.75 V |
| temperature | -40 to 125 °C |
| source and load | 50 Ω, load behind an external DC block |

The five corners that every row is judged at are the following.

| corner | MOS | resistors, capacitors, HBT | vdd (V) | temperature (°C) |
|---|---|---|---|---|
| tt | tt | typ | 2.5 | 27 |
| ss_cold | ss | wcs | 2.25 | -40 |
| ss_hot | ss | wcs | 2.25 | 125 |
| ff_cold | ff | bcs | 2.75 | -40 |
| ff_hot | ff | bcs | 2.75 | 125 |

## 3. Electrical characteristics

The table gives each bench's figures at the five corners, from `signoff sim signoff/cdtwa.toml sp noise power
function startup loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` (the same runs as `signoff run`).

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S21 at 1 GHz (dB) | 9 to 12 | 10.74 | 10.73 | 10.12 | 10.12 | 10.58 |
| least / largest S21, 1-35 GHz (dB) | 9 to 12 (own) | 10.11 / 11.11 | 9.50 / 11.06 | 9.16 / 11.10 | 9.92 / 11.40 | 10.51 / 11.82 |
| flatness, 1-35 GHz (dB) | ≤ 3 (own) | 1.00 | 1.56 | 1.94 | 1.47 | 1.31 |
| 3 dB bandwidth (GHz) | ≥ 35 | > 100 | > 100 | 94.6 | > 100 | > 100 |
| largest S11, 1-30 GHz (dB) | ≤ −7 | −29.0 | −21.2 | −18.8 | −23.5 | −27.1 |
| largest S22, 1-30 GHz (dB) | ≤ −7 | −21.4 | −19.6 | −18.8 | −17.2 | −17.9 |
| least μ, 0.1-100 GHz | ≥ 1.05 | 2.54 | 2.18 | 2.19 | 3.30 | 3.07 |
| NF at 20 GHz, from .noise (dB) | ≤ 9 | 5.15 | 4.70 | 6.60 | 4.20 | 5.90 |
| supply power (mW) | ≤ 80 at tt | 45.9 | 31.0 | 63.4 | 31.7 | 71.3 |
| transient gain, -20 dBm at 10 GHz (dB) | ≥ 9 | 10.51 | 10.16 | 10.23 | 9.82 | 10.70 |
| start-up settling (µs) | ≤ 15 | 10.2 | 10.4 | 11.8 | 33.5 | 10.3 |
| least bias loop phase margin (°) | ≥ 45 | 76.0 | 77.9 | 77.0 | 72.6 | 73.9 |
| cell current (mA) | | 4.20 | 3.16 | 6.52 | 2.63 | 5.91 |

Device stress is judged at 2.75 V and both temperature ends, with a 0 dBm output at 1 GHz and then at 20 GHz
(bench swing). The largest Vce of any npn13G2, bias devices included, is 1.36 V (ff, -40 °C) against 1.5 V.

Over ten fixed-seed mismatch samples (`signoff run signoff/cdtwa.toml`), S21 at 1 GHz spans 10.18 to 11.47 dB at tt
(σ 0.40 dB). The single Nx = 1 reference's mismatch spreads the cell current by σ 7 to 11 %, so at the hot corners
the passband leaves the window in some samples; the table gives the worst sample.

| figure | limit | corner | range over 10 samples | status |
|---|---|---|---|---|
| least S21, 1-35 GHz (dB) | ≥ 9 | ss_hot, ff_hot | 8.70 to 11.35 | missed in 1 of 20 |
| largest S21, 1-35 GHz (dB) | ≤ 12 | ss_hot, ff_hot | 10.54 to 12.59 | missed in 6 of 20 |
| start-up settling (µs) | ≤ 15 | ff_cold | 27.5 to 38.2 | missed in 10 of 10 |

## 4. Typical performance

Figure 1 shows |S21|, |S11| and |S22| at the five corners, and Figure 2 the noise figure from .noise; both come
from `make plots` (doc/plots.py, which writes the two PNG files from the runs of bench sp and noise).

![S-parameters at the five corners](sparams.png)

![Noise figure at the five corners](noise.png)

## 5. Design

### 5.1 Blocks

The amplifier is built from the blocks below; leaves are xschem schematics and the levels above are SPICE.

| block | file | contents |
|---|---|---|
| gain_cell | hw/gain_cell.sch | Cdiv 67 fF, Cpad 20 fF, Rfeed 15 kΩ rppd, CE npn13G2 Nx = 8, CB Nx = 4, Rgx 40 Ω, 1 pF at the CB base |
| bias_mirror | hw/bias_mirror.sch | Nx = 1 reference fed through 4 × Rfeed, ioff injected between the third and fourth, op-amp holding its Vce, PMOS output to vb with a bleed |
| gain_row | hw/gain_row.spice | four gain cells and the mirror: the core that will be drawn |
| base_line | hw/base_line.sch | spirals 125 pH (half sections 62.5 pH), Rt 50 Ω rppd |
| collector_line | hw/collector_line.sch | spirals as the base line, Cdr 28.4 fF, Rb 50 Ω via 30 pF, Lch 20 nH, Rdc 15 Ω, Liso 4 nH with 400 Ω across it, 40 pF + 5 Ω decoupling |
| ptat_bias | hw/ptat_bias.sch | 1:8 ΔVbe core, R_ptat 1.11 kΩ rppd, op-amp, start-up, ×25 output to iref, icas 6 µA, ioff about 2 µA with a 930 kΩ return |
| cascode_bias | hw/cascode_bias.sch | PMOS-pass regulator, target a replica Vbe plus half of V(c0) sensed through 60 kΩ and 5 pF |
| spiral | hw/spiral.spice | lumped spiral: L, series R for Q at fq, cp to gnd at each end |
| cdtwa | hw/cdtwa.spice | the top, with wire-load estimates (5 fF a tap, 30 fF on vcas, iref and ioff) |

### 5.2 Lines, cells and bias

Both lines are 50 Ω with a 50 fF section: f_B = 1/(π·Z0·C) ≈ 127 GHz and T ≈ 2.5 ps a section, with base and
collector delays matched within 0.05 ps. The spirals are stated at Q = 15 at 20 GHz; at Q = 10 the gain and
bandwidth barely moved on the first cell (ss_hot bandwidth 95.6 GHz with an ideal bias).

The emitter resistance r_e is about half of a cell's emitter impedance, and the kit's HBT corner moves it by
×1.27 / ×0.73; with a plain PTAT current the passband left the 9 to 12 dB window at four corners (doc/failures.md,
section 4). The CE therefore runs at half the current density of the Nx = 1 mirror reference, and ioff lifts the
reference's base through 45 kΩ of its feed: the cell current then falls where r_e falls and rises where it rises.
The cell current is 4.20 mA at tt and spans 2.63 mA (ff_cold) to 6.52 mA (ss_hot); it no longer follows
5 mA·T/300 K. The supply current's spread over mismatch grows with this law (σ 1.8 mA at tt).

### 5.3 Changes from the InP HEMT design

cdtwa follows the cascode capacitive-division amplifier of "112-GHz, 157-GHz, and 180-GHz InP HEMT Traveling-Wave
Amplifiers" (Sec. II, eqs. (3)-(10); Sec. III, Fig. 6). The table below gives each change and its reason.

| HEMT design (Sec. II-III) | cdtwa | reason |
|---|---|---|
| HEMT cascode, gate bias through the gate line | npn13G2 cascode (CE Nx = 8, CB Nx = 4), base bias through a 15 kΩ rppd feed from vb | an HBT draws base current, so each base needs its own DC path behind Cdiv; the feed must far exceed the reactance of Cdiv at 1 GHz |
| M = Cdiv/(Cdiv + Cgs) (eq. (3)) | M = Cdiv/(Cdiv + Cpad + C_in) ≈ 0.40, Cdiv 67 fF, Cpad 20 fF | the HBT's input resistance r_π ∥ Rfeed shunts the divider and puts a high-pass corner near 1 GHz; a larger divider with a fixed pad moves it below 1 GHz |
| gate line loss α_g = ω²M²C²r_i Z0/2 (eq. (4)) | r_i is the HBT's base resistance rbx + rbi, about 15 Ω at Nx = 8 | the same law; M ≈ 0.5 keeps α_g small, so the bandwidth is set by the lines (f_B ≈ 127 GHz), not by loss |
| coplanar-waveguide sections | lumped spirals (125 pH, Q = 15 at 20 GHz) and cap_cmim | the kit has no transmission-line or inductor models; hw/spiral.spice states L, Q and the terminal capacitance |
| C_dr = M·C_gs (eq. (5)) | Cdr 28.4 fF at each collector tap | the CB's output capacitance and the tap wiring take the rest of the 50 fF section |
| drain bias through the termination or a bias tee | vcc → 20 nH choke → Rdc 15 Ω → 4 nH Liso → c0; Rb AC-coupled through 30 pF | Rb would carry a third of the collector current and the Vce stack has no headroom for its drop (DR6) |
| fixed gate and cascode bias | PTAT reference, a replica mirror whose reference runs at twice the cells' density with a PTAT offset, and a vcas regulator that follows V(c0) | the HBT's gm_eff is 1/(V_T/Ic + r_e + ...); the bias holds it over -40 to 125 °C and against r_e's corner, and vcas splits the collector voltage so the CE sits above the CB |
| on-chip output DC block | none; out sits at the collector DC level | a 30 pF series cap_cmim's bottom plate would load the output half-section by about 140 fF |
| termination resistors | rppd (+170 ppm/K) | rsil's +3100 ppm/K tilts the response by about 3 dB over temperature (DR11; Sec. 6) |

### 5.4 Terminations

rppd holds the terminations within ±10 % and +170 ppm/K. With rsil (+3100 ppm/K, ±14 %) the bandwidth at ss_hot
falls to 23.0 GHz and the flatness reaches 4.6 dB (`make rsil-study`; doc/review.md, section 2).

## 6. Verification status

The table lists what was run and what was not.

| item | state |
|---|---|
| every locked row of the specification but the model's, five corners, schematic | run by `signoff run signoff/cdtwa.toml`; all met but start-up at ff_cold (33.5 µs) |
| passband 9 to 12 dB and flatness from 1 to 35 GHz (own rows) | run; met at the five corners |
| S21 at 1 GHz over 10 mismatch samples | run at tt; met |
| passband and start-up over 10 mismatch samples | run at ss_hot, ff_hot (passband) and ff_cold (start-up); missed in some samples (section 3) |
| supply-to-output transfer, DC-coupled loads, operating point under mismatch at ff_cold | run once outside CI; stated in section 1 and doc/review.md; no bench yet |
| planted circuit fault (iref mirror doubled) | caught by the power row |
| gain_row layout, DRC, LVS, extraction | not done |
| Verilog-A model, model agreement, group delay and P1dB on the model | not done |
| runs at the six crossings of the specification's ranges (`make crossings`, outside CI) | run once; the HBT slow with the passives fast at 125 °C and 2.25 V misses S21 at 1 GHz (7.96 dB) and the transient gain (8.95 dB); the other five meet every row |

## 7. References

- B. Agarwal et al., "112-GHz, 157-GHz, and 180-GHz InP HEMT Traveling-Wave Amplifiers", IEEE Trans. MTT, vol. 46,
  no. 12, Dec. 1998, Sec. II (eqs. (1)-(12)) and Sec. III.
- "The traveling-wave amplifier", lecture notes on artificial lines, TWA gain and line losses.
