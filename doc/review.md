# Review table

Each finding of the plan's design review (DR1 to DR11), of its second reading (R2.1, R2.2), of the review of its
later departures (R3.1 to R3.6), of the review of the first cut (R4.1 to R4.10) and of the review of revision 2 as
built (R5.1 to R5.8), and the layout rows of the review of revision 2 (R6.1 to R6.4) have a test or a recorded run. The results below come from `signoff run signoff/cdtwa.toml`
(every row, five corners, gain_row drawn and extracted), `signoff run signoff/gain_row.toml` (DRC, LVS, the drawn
core's row), `make review-run` (benches dcop and sp at the five corners, schematic, since dcop reads device
currents that the flat extracted row no longer names), `make rsil-study`, `make crossings` (six crossings,
extracted) and `signoff sim signoff/cdtwa.toml supply dcload collector --corner tt,ss_hot,ff_cold --samples 0`.

## 1. Findings

The table names, for each finding, the row or run that shows it and what it shows now.

| id | finding | test or run | result now |
|---|---|---|---|
| DR1 | the base feed's DC drop leaves vb no headroom | `make review-run` (dcop: vb_v, vdd_minus_vb_v); rows at ss_hot | the 15 kΩ feed is gone; vdd − vb ≥ 1.32 V at every corner (ss_cold), against 0.4 V; rows met |
| DR2 | the mirror's reference is over-stressed and runs hotter than the cells | row vce (bench swing counts every npn13G2); row bias_loop_pm | vce row met (1.40 V worst, ff_cold at -40 °C); mirror loop 78.0° to 86.0° |
| DR3 | a mirror ratio of 15 cannot be drawn | dcop cell currents; row s21_1g | Nx = 1 reference against an Nx = 8 CE with R_E 8 Ω; cells 3.80 mA at tt, 2.69 to 6.55 mA over the corners; s21_1g met (10.02 to 10.40 dB) |
| DR4 | vcas cannot be reached by an NMOS follower | row vce at 2.75 V, -40 and 125 °C; dcop vce_ce_min_v, vce_cb_min_v | PMOS-pass regulator; least CE / CB Vce 1.03 / 0.94 V at ss_cold and 0.84 / 0.77 V at ss_hot; vce row met |
| DR5 | gm_eff of 85 mS cannot be reached | row s21_1g at every corner | M ≈ 0.77 with R_E 8 Ω; S21 at 1 GHz 10.02 to 10.40 dB |
| DR6 | the back termination carries collector DC | dcop rb_dc_ua, rdc_ma_per_um; row vce | Rb carries no DC (its return is a board capacitor); Rdc (3 Ω, 75 µm) carries 26.0 mA at ss_hot, 0.35 mA/µm |
| DR7 | μ at 0.1 GHz falls below 1.05 | row mu; sp prints mu_0g1 | μ(0.1 GHz) ≥ 13 at every corner (schematic) |
| DR8 | μ at 100 GHz falls below 1.05 | row mu; sp prints mu_100g | μ ≥ 1.74 from 0.1 to 100 GHz at every corner (extracted) |
| DR9 | the decoupling resonates with the supply lead | rows s11, s22, s21_1g with the 1 nH + 0.2 Ω lead in every bench | S11 ≤ −10.4 dB and S22 ≤ −19.1 dB from 1 to 30 GHz |
| DR10 | three measurements can't be made on the flat extracted row | bench startup judges vb, vcas, the bases x1 to x4, the emitters e1 to e4 (each cell's current through R_E), c0 and the supply current; the probe pins keep their names on the extracted row | start-up 12.1 to 12.7 µs on the extracted row; bench model characterises each tap of the extracted row (model agreement 0.02 to 0.10 dB) |
| DR11 | rsil terminations tilt the response by ±3.4 dB | `make rsil-study` beside `make review-run` | see section 2 |
| R2.1 | the HBT's input resistance puts the divider's corner near 1 GHz | rows s21_flat, s21_band_min, s21_band_max, f_low_mhz (own, from 50 MHz) | superseded by R4.1: f_low 2.1 to 3.2 MHz; flatness ≤ 2.09 dB |
| R2.2 | the output block's plate capacitance exceeds its half-section | row s22 | no on-chip block; every bench has the board's 10 nF block |
| R3.1 | mismatch spreads the passband at the hot corners | rows s21_band_min_mismatch, s21_band_max_mismatch, now at the four outer corners | on the redrawn row least 8.46 dB at ss_cold (4 of 10 samples below 9 dB); largest 12.29 dB at ff_hot (2 of 10) and 12.24 dB at ff_cold (1 of 9); signoff/pending |
| R3.2 | start-up under mismatch at ff_cold | row startup_mismatch | met: 12.36 to 12.67 µs |
| R3.3 | the supply reaches the load without an on-chip block | bench supply | −7.2 dB at 1 MHz, −12.6 dB at 10 MHz, −31.9 dB at 100 MHz, −28.9 dB at 1 GHz at tt; no row bounds it: a datasheet limitation (section 9), as R5.8 |
| R3.4 | the operating point fails at ff_cold under some mismatch samples | sp at ff_cold, 10 samples | the schematic converges in every sample since the mirror's follower (doc/failures.md 9); on the extracted row samples 3 and 6 do not (11.5, signoff/pending) |
| R3.5 | a DC-coupled load moves the collector level | bench dcload | V(c0) 1.27 V at ss_hot and 114 mW at tt with out on a 50 Ω load at 0 V; the datasheet requires the block |
| R3.6 | the crossing of a slow HBT and fast passives at 125 °C | `make crossings` | met: S21 at 1 GHz 9.98 dB, least S21 to 35 GHz above 9.22 dB at every crossing |
| R4.1 | the divider's high-pass corner is set by r_in at 0.3 to 0.5 GHz | rows f_low_mhz and the passband rows from 50 MHz; sp prints gd_dev_ps; `make crossings` | compensated divider: f_low 2.1 to 3.2 MHz; group delay deviation 10.8 to 16.3 ps (42.6 ps at tt before, 12.9 ps now) |
| R4.2 | the mirror's level path is positive feedback behind a 20 µs filter | rows startup, startup_mismatch, bias_loop_pm | target from a vcc divider, filter gone: 12.1 to 12.7 µs; every loop ≥ 75.3°, the cascode probe opening the loop through c0 |
| R4.3 | corners spend 2.66 dB of the gain window | passband rows and their mismatch rows; `make mismatch-groups` | 9.14 to 11.64 dB at the five corners, extracted (the 9.5 to 11.5 dB aim missed by 0.36 and 0.14 dB); mismatch as R3.1; largest contributor the reference HBT (σ 5.7 % of 7.2 %) |
| R4.4 | the swing bench judged Vce below 0 dBm | bench swing prints out1_dbm, out20_dbm; row vce | every tone within 0.05 dB of 0 dBm after settling; Vce ≤ 1.40 V |
| R4.5 | route (a) makes the bias node carry signal | passband rows from 50 MHz; row s11 | term and the dividers' return separated; the return needs no pin; passband met |
| R4.6 | R1 and R2 noise is weighted by 1/M² | row nf_20g | M ≈ 0.77: NF at 20 GHz 4.64 to 6.62 dB |
| R4.7 | the compensation holds at one corner only | row s21_flat; passband rows at ss_hot and ff_cold | R_E 8 Ω, R1 in rsil, ratios met at 10 GHz at tt: flatness 1.08 to 2.09 dB |
| R4.8 | route (b) costs noise, power and headroom | route study (studies/routes.md) | not built, by that estimate |
| R4.9 | a new follower breaks the Vce row | row vce | no new npn13G2 in the signal path; every npn13G2 is on the swing list |
| R4.10 | the collector DC feed limits the low end | bench collector; passband rows from 50 MHz | transimpedance 98.8 Ω at 50 MHz and 91.3 Ω at 10 GHz at tt (95.0 to 102.6 Ω at 50 MHz over tt, ss_hot, ff_cold) |
| R5.1 | the transient gain at ss_hot missed with the bias not settled | row function | 9.41 to 10.02 dB at the five corners |
| R5.2 | start-up depends on the board's capacitors | row startup; the runs of doc/failures.md 13.1 | 12.6 µs at ss_cold with 220 pF on term and the input block, 16.4 µs with 1 nF more on the dividers' return, 17.4 µs with 1 nF on term and a 470 pF block as well |
| R5.3 | the mirror loop's margin falls with the pin capacitor inside the loop | row bias_loop_pm | follower output and a zero in the integrator: 78.0° to 86.0° |
| R5.4 | in and term are DC paths into every base | datasheet, section 1 | stated: in only behind its block, term only to its capacitor |
| R5.5 | the datasheet was the first cut's | datasheet, sections 1 and 2 | rewritten with every pin, its DC level and board part |
| R5.6 | the board choke's capacitance sets the band near 1 GHz | sp with the choke at 0.2 pF in every bench | passband met with 0.2 pF; the datasheet requires a broadband choke of at most 0.2 pF; larger values not rerun |
| R5.7 | without the term capacitor the line is unterminated below 100 MHz | datasheet, section 1 | stated as required |
| R5.8 | a supply step reaches the load | bench supply | a 0.25 V supply step reaches the load as a 117 mV pulse (tt); no row of the specification bounds supply rejection, so it is not in signoff/pending (which holds rows and parts of the specification): the datasheet states it as a limitation (section 9), and a figure for it is later work |
| R6.1 | the drawn row works only while its wiring has no resistance | `make rc-study` (studies/gain_row_rc.toml, sp, power and cells at the five corners, rc against c) | redrawn: via arrays on every path, a TopMetal2 mesh with gnd pins at both ends, posts beside every cell; S21 at 1 GHz now −0.37 to −0.48 dB from the capacitance-only figure (was −14.4 dB at tt), the cells' current −5.7 to −11.9 % (was −74 to −84 %); targets 0.3 dB and 2 % missed, `rc-study` in signoff/pending (doc/failures.md 15.3, 15.5) |
| R6.2 | the wiring exceeds the kit's current densities | tests/test_layout.py (layout/paths.py reads build/gain_row.gds against the script's `sized` table) | every listed path in every cell meets its figure at ss_hot with the section 2.15 limits / 3: CB collector 54 cuts a level (50 needed), TopVia1 15, TopMetal1 1.7 µm; CE collector 124 Via1 cuts, Metal2 9.95 µm; emitter 104 Via2 cuts, Metal3 9.96 µm; ground ≥ 104 cuts, TopVia1 ≥ 112, TopVia2 ≥ 24; mesh TopMetal2 ≥ 6 µm; passes in `make test` |
| R6.3 | the layout does not match the cells to each other or to the reference | `make layout-png`; `make rc-study` (per-cell currents) | full dummy cells (CE Nx = 8, CB Nx = 4) at both ends at the cell pitch, the reference at the row's centre with a dummy unit in every other gap, substrate-tap posts beside every cell, dummy resistors beside R1 and R3, the 40 pF beside the row; with rc the cells' currents differ by up to 3 % from each other (ss_hot) |
| R6.4 | the layout fault shows connectivity, not sizes | [[fault]] re_drawn_narrow in signoff/gain_row.toml | R_E drawn 22.49 µm wide with its wiring kept: caught by `signoff extract`, which reports the size (the reason pinned in `says`); `signoff run signoff/gain_row.toml` ends SIGNOFF PASS with both layout faults caught |

## 2. Terminations in rsil and rppd (DR11)

The table compares bench sp with the 50 Ω terminations (Rt and Rb, 45 Ω with 5 Ω to their returns) in rppd, as
drawn, and in rsil (2 µm × 11.6 µm), both on the schematic, from `make review-run` and `make rsil-study`.

| corner | terminations | S21 1 GHz (dB) | 3 dB bandwidth (GHz) | flatness 50 MHz-35 GHz (dB) | S11 / S22 max (dB) |
|---|---|---|---|---|---|
| ss_hot | rppd | 10.23 | 84.9 | 1.06 | −11.5 / −21.9 |
| ss_hot | rsil | 12.09 | 23.3 | 3.35 | −8.2 / −13.5 |
| ff_cold | rppd | 10.42 | > 100 | 2.33 | −17.5 / −16.6 |
| ff_cold | rsil | 8.34 | > 100 | 4.01 | −13.3 / −13.9 |

## 3. Operating point at the five corners

The table gives the dcop figures of `make review-run` (schematic).

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vb (V) | 0.880 | 0.926 | 0.913 | 0.897 | 0.805 |
| vdd − vb (V) | 1.620 | 1.324 | 1.336 | 1.853 | 1.944 |
| vcas (V) | 2.037 | 1.981 | 1.755 | 2.235 | 2.056 |
| V(c0) (V) | 2.197 | 2.020 | 1.725 | 2.537 | 2.337 |
| cell Ic (mA) | 3.80 | 2.84 | 6.55 | 2.69 | 5.26 |
| least CE / CB Vce (V) | 1.13 / 1.00 | 1.03 / 0.94 | 0.84 / 0.77 | 1.32 / 1.18 | 1.22 / 1.03 |
| Rb DC current | 0 | 0 | 0 | 0 | 0 |
| Rdc current (mA/µm) | 0.20 | 0.15 | 0.35 | 0.14 | 0.28 |
| supply current (mA) | 16.5 | 12.3 | 27.8 | 11.9 | 22.9 |

The cells do not follow 5 mA·T/300 K: the bias tracks the HBT's emitter resistance (doc/failures.md, 4.1) and the
emitter degeneration's Widlar share (10.6) lowers the current further.

## 4. Crossings

`make crossings` runs benches sp, noise, function, startup, loop and swing at six crossings of the specification's
ranges, with gain_row extracted. Every row is met at all six:

| row | worst over the six crossings | at |
|---|---|---|
| S21 at 1 GHz | 9.98 dB | HBT slow, passives fast, 125 °C, 2.25 V |
| least / largest S21, 50 MHz-35 GHz | 9.22 / 11.55 dB | ss cold at 2.75 V / ff hot at 2.25 V |
| 3 dB bandwidth | 82.8 GHz | HBT slow, passives fast, 125 °C |
| largest S11 / S22, 1-30 GHz | −11.3 / −19.8 dB | ss cold at 2.75 V / ff hot at 2.25 V |
| NF at 20 GHz | 6.90 dB | HBT slow, passives fast, 125 °C |
| least μ | 1.65 | HBT fast, passives slow, -40 °C |
| transient gain | 9.27 dB | HBT slow, passives fast, -40 °C |
| start-up | 12.8 µs | HBT fast, passives slow, -40 °C |
| bias loop phase margin | 75.6° | HBT fast, passives slow, -40 °C |
| largest Vce at 0 dBm, 2.75 V | 1.43 V | HBT fast, passives slow, -40 °C |
| f_low | 3.1 MHz | HBT fast, passives slow, 125 °C |
