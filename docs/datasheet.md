# cdtwa datasheet

cdtwa is a 50 Ω capacitive-division traveling-wave amplifier in IHP SG13G2 for the receive path of a 100 Gb/s-class
optical receiver. Four npn13G2 cascode cells drive a lumped collector line from a lumped base line; a series
cap_cmim ahead of each cell divides its input capacitance by M ≈ 0.54, which cuts the base line's loss that grows
as f² (Agarwal et al., Sec. II, eqs. (3), (4) and (7)). A PTAT reference sets the cell current at 5 mA·T/300 K, so
gm·Z0 holds over temperature.

Every figure here comes from the schematic with wire-load estimates, simulated in ngspice by the sign-off command;
each section names the command and the corners. No layout is drawn or extracted yet.

## 1. Pins

The table lists the top cell's ports (hw/cdtwa.spice).

| pin | DC level | function |
|---|---|---|
| in | 0 V | RF input, 50 Ω; terminated to gnd by Rt at the base line's far end, so a source with a DC offset needs a DC block |
| out | V(c0), 1.6 to 2.4 V | RF output, 50 Ω; sits at the collector line's DC level and needs an external DC block (10 nF in every bench) |
| vcc | 2.25 to 2.75 V | supply; every bench feeds it through 1 nH and 0.2 Ω |
| gnd | 0 V | ground |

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
| S21 at 1 GHz (dB) | 9 to 12 | 10.84 | 10.28 | 9.38 | 11.97 | 11.13 |
| least / largest S21, 1-35 GHz (dB) | 9 to 12 (own) | 10.32 / 11.30 | 8.86 / 10.66 | 8.33 / 10.46 | 11.97 / 13.23 | 11.13 / 12.44 |
| 3 dB bandwidth (GHz) | ≥ 35 | > 100 | > 100 | 98.3 | > 100 | > 100 |
| largest S11, 1-30 GHz (dB) | ≤ −7 | −29.7 | −22.9 | −20.2 | −23.7 | −27.7 |
| largest S22, 1-30 GHz (dB) | ≤ −7 | −19.4 | −18.7 | −17.9 | −15.4 | −16.1 |
| least μ, 0.1-100 GHz | ≥ 1.05 | 2.79 | 2.38 | 2.35 | 3.37 | 3.17 |
| NF at 20 GHz, from .noise (dB) | ≤ 9 | 5.71 | 5.44 | 7.34 | 4.46 | 6.31 |
| supply power (mW) | ≤ 80 at tt | 53.9 | 34.5 | 59.4 | 52.1 | 86.9 |
| transient gain, -20 dBm at 10 GHz (dB) | ≥ 9 | 10.92 | 10.05 | 9.83 | 12.07 | 11.61 |
| start-up settling (µs) | ≤ 15 | 11.3 | 11.5 | 11.6 | 10.6 | 11.1 |
| least bias loop phase margin (°) | ≥ 45 | 76.2 | 78.1 | 77.0 | 73.4 | 74.0 |

Device stress is judged at 2.75 V and both temperature ends, with a 0 dBm output at 1 GHz and then at 20 GHz
(bench swing). The largest Vce of any npn13G2, bias devices included, is 1.41 V (ss, 125 °C) against 1.5 V.

Over ten fixed-seed mismatch samples at tt (`signoff sim signoff/cdtwa.toml sp --corner tt`), S21 at 1 GHz spans
10.27 to 11.48 dB (σ 0.36 dB); the supply current spans 19.1 to 25.7 mA.

## 4. Typical performance

Figure 1 shows |S21|, |S11| and |S22| at the five corners, and Figure 2 the noise figure from .noise; both come
from `make plots` (docs/plots.py, which writes the two PNG files from the runs of bench sp and noise).

![S-parameters at the five corners](sparams.png)

![Noise figure at the five corners](noise.png)

## 5. Design

### 5.1 Blocks

The amplifier is built from the blocks below; leaves are xschem schematics and the levels above are SPICE.

| block | file | contents |
|---|---|---|
| gain_cell | hw/gain_cell.sch | Cdiv 85 fF, Cpad 30 fF, Rfeed 15 kΩ rppd, CE and CB npn13G2 Nx = 4, Rgx 40 Ω, 1 pF at the CB base |
| bias_mirror | hw/bias_mirror.sch | Nx = 1 reference (K = 4) fed through 4 × Rfeed, op-amp holding its Vce, PMOS output to vb with a bleed |
| gain_row | hw/gain_row.spice | four gain cells and the mirror: the core that will be drawn |
| base_line | hw/base_line.sch | spirals 125 pH (half sections 62.5 pH), Rt 50 Ω rppd |
| collector_line | hw/collector_line.sch | spirals as the base line, Cdr 28.4 fF, Rb 50 Ω via 30 pF, Rdc 15 Ω, Lch 20 nH, Liso 2 nH with 200 Ω across it, 40 pF + 5 Ω decoupling |
| ptat_bias | hw/ptat_bias.sch | 1:8 ΔVbe core, R_ptat 1.11 kΩ rppd, op-amp, start-up, ×25 output to iref, icas 10 µA |
| cascode_bias | hw/cascode_bias.sch | PMOS-pass regulator, target a replica Vbe plus half of V(c0) sensed through 60 kΩ and 5 pF |
| spiral | hw/spiral.spice | lumped spiral: L, series R for Q at fq, cp to gnd at each end |
| cdtwa | hw/cdtwa.spice | the top, with wire-load estimates (5 fF a tap, 30 fF on vcas and iref) |

### 5.2 Lines and cells

Both lines are 50 Ω with a 50 fF section: f_B = 1/(π·Z0·C) ≈ 127 GHz and T ≈ 2.5 ps a section, with base and
collector delays matched within 0.05 ps. The spirals are stated at Q = 15 at 20 GHz; at Q = 10 the gain and
bandwidth barely move (ss_hot bandwidth 95.6 GHz with ideal bias). The cell's gm_eff is about 69 mS at tt
(59 to 80 mS over the corners at 5 mA·T/300 K), so S21 = N·M·gm_eff·Z0/2 ≈ 3.5 (10.9 dB).

### 5.3 Changes from the InP HEMT design

cdtwa follows the cascode capacitive-division amplifier of "112-GHz, 157-GHz, and 180-GHz InP HEMT Traveling-Wave
Amplifiers" (Sec. II, eqs. (3)-(10); Sec. III, Fig. 6). The table below gives each change and its reason.

| HEMT design (Sec. II-III) | cdtwa | reason |
|---|---|---|
| HEMT cascode, gate bias through the gate line | npn13G2 cascode (CE and CB Nx = 4), base bias through a 15 kΩ rppd feed from vb | an HBT draws base current, so each base needs its own DC path behind Cdiv; the feed must far exceed |X(Cdiv)| at 1 GHz |
| M = Cdiv/(Cdiv + Cgs) (eq. (3)) | M = Cdiv/(Cdiv + Cpad + C_in) ≈ 0.54, Cdiv 85 fF, Cpad 30 fF | the HBT's input resistance r_π ∥ Rfeed shunts the divider and puts a high-pass corner near 1 GHz; a larger divider with a fixed pad moves it below 1 GHz |
| gate line loss α_g = ω²M²C²r_i Z0/2 (eq. (4)) | r_i is the HBT's base resistance rbx + rbi, about 29 Ω at Nx = 4 | the same law; M ≈ 0.5 keeps α_g small, so the bandwidth is set by the lines (f_B ≈ 127 GHz), not by loss |
| coplanar-waveguide sections | lumped spirals (125 pH, Q = 15 at 20 GHz) and cap_cmim | the kit has no transmission-line or inductor models; hw/spiral.spice states L, Q and the terminal capacitance |
| C_dr = M·C_gs (eq. (5)) | Cdr 28.4 fF at each collector tap | the CB's output capacitance and the tap wiring take the rest of the 50 fF section |
| drain bias through the termination or a bias tee | vcc → Rdc 15 Ω → 20 nH choke → 2 nH Liso → c0; Rb AC-coupled through 30 pF | Rb would carry a third of the collector current and the Vce stack has no headroom for its drop (DR6) |
| fixed gate and cascode bias | PTAT cell current (gm·Z0 held over temperature), replica mirror (K = 4) and a vcas regulator that follows V(c0) | the HBT's gm is Ic/V_T; a PTAT current holds gm over -40 to 125 °C, and vcas splits the collector voltage so the CE sits about 0.3 V above the CB |
| on-chip output DC block | none; out sits at the collector DC level | a 30 pF series cap_cmim's bottom plate would load the output half-section by about 140 fF |
| termination resistors | rppd (+170 ppm/K) | rsil's +3100 ppm/K tilts the response by about 3 dB over temperature (DR11; Sec. 6) |

### 5.4 Terminations

rppd holds the terminations within ±10 % and +170 ppm/K. With rsil (+3100 ppm/K, ±14 %) the bandwidth at ss_hot
falls to 20.5 GHz and the flatness reaches 4.7 dB (`make rsil-study`; docs/review.md, section 2).

## 6. Verification status

The table lists what was run and what was not.

| item | state |
|---|---|
| every locked row of the specification but the model's, five corners, schematic | run by `signoff run signoff/cdtwa.toml`; all met |
| passband 9 to 12 dB from 1 to 35 GHz (own rows) | run; missed at ss_hot, ss_cold (low) and ff_cold, ff_hot (high) |
| S21 at 1 GHz over 10 mismatch samples | run at tt; met |
| planted circuit fault (iref mirror doubled) | caught by the power row |
| gain_row layout, DRC, LVS, extraction | not done |
| Verilog-A model, model agreement, group delay and P1dB on the model | not done |
| runs at the crossings of the specification's ranges | not done for the whole circuit |

## 7. References

- B. Agarwal et al., "112-GHz, 157-GHz, and 180-GHz InP HEMT Traveling-Wave Amplifiers", IEEE Trans. MTT, vol. 46,
  no. 12, Dec. 1998, Sec. II (eqs. (1)-(12)) and Sec. III.
- "The traveling-wave amplifier", lecture notes on artificial lines, TWA gain and line losses.
