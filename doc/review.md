# Review table

Each finding of the plan's design review (DR1 to DR11), of its second reading (R2.1, R2.2) and of the review of
its later departures (R3.1 to R3.6) has a test or a recorded run. The results below come from the schematic with wire-load estimates: `signoff run
signoff/cdtwa.toml` (every row, five corners), `make review-run` (benches dcop and sp at the five corners) and
`make rsil-study` (bench sp at ss_hot and ff_cold with rsil terminations). No layout is extracted yet.

## 1. Findings

The table names, for each finding, the row or run that shows it and what it shows now.

| id | finding | test or run | result now |
|---|---|---|---|
| DR1 | the base feed's DC drop leaves vb no headroom | `make review-run` (dcop: vb_v, vdd_minus_vb_v); rows s21_1g, bw_3db, nf_20g at ss_hot | vdd − vb ≥ 0.93 V at every corner (ss_hot), against 0.4 V; Rfeed is 15 kΩ because β is 167 at ss_hot, not 280; rows met |
| DR2 | the mirror's reference is over-stressed and runs hotter than the cells | row vce (bench swing counts the reference and every bias npn13G2); row bias_loop_pm (loop mirror); dcop cell currents | vce row met (1.36 V worst); mirror loop 72.6° to 83°; the reference's Vce is not held to the CE's at ff_cold (doc/failures.md 3.7) |
| DR3 | a mirror ratio of 15 cannot be drawn | dcop cell currents; row s21_1g | Nx = 1 reference against an Nx = 8 CE at half its density, iref 1.26 mA; cells 4.20 mA at tt, 2.63 to 6.52 mA over the corners by design (r_e tracking); s21_1g met (10.12 to 10.74 dB) |
| DR4 | vcas cannot be reached by an NMOS follower | row vce at 2.75 V, -40 and 125 °C; dcop vce_ce_min_v, vce_cb_min_v | PMOS-pass regulator; least CE / CB Vce 0.98 / 0.88 V at ss_cold and 0.78 / 0.67 V at ss_hot; vce row met |
| DR5 | gm_eff of 85 mS cannot be reached | row s21_1g at every corner | M ≈ 0.40 with gm_eff held by the bias; S21 at 1 GHz 10.12 to 10.74 dB |
| DR6 | the back termination carries collector DC | dcop rb_dc_ua, rdc_ma_per_um at ff_hot; row vce | Rb carries no DC (Cb 30 pF); Rdc (15 Ω, 30 µm) carries 23.6 mA at ff_hot, 0.79 mA/µm (0.86 mA/µm at ss_hot) |
| DR7 | μ at 0.1 GHz falls below 1.05 | row mu; sp prints mu_0g1 | μ(0.1 GHz) ≥ 4.07 at every corner; the on-chip Cblk is gone (R2.2), the external block is in every bench |
| DR8 | μ at 100 GHz falls below 1.05 | row mu; sp prints mu_100g | f_B ≈ 127 GHz; μ(100 GHz) ≥ 2.18 at every corner without a loss network |
| DR9 | the decoupling resonates with the supply lead | rows s11, s22, s21_1g with the 1 nH + 0.2 Ω lead in every bench | 40 pF with 5 Ω in series; S11 ≤ −18.8 dB and S22 ≤ −17.2 dB from 1 to 30 GHz |
| DR10 | three measurements can't be made on the flat extracted row | bench startup judges nets (vb, vcas, four bases, c0) and the supply current; figure names as the lock reads them | settle 10.2 to 11.8 µs, but 33.5 µs at ff_cold, where the cells' current creeps for tens of µs (signoff/pending); the model bench is not built yet |
| DR11 | rsil terminations tilt the response by ±3.4 dB | `make rsil-study` beside `make review-run` | see section 2: with rsil the bandwidth at ss_hot is 23.0 GHz |
| R2.1 | the HBT's input resistance puts the divider's corner near 1 GHz | rows s21_flat, s21_band_min, s21_band_max (own) | Cdiv with a pad to gnd (now 67 fF and 20 fF); flatness ≤ 1.94 dB; S21 within 9.16 to 11.82 dB from 1 to 35 GHz at every corner |
| R2.2 | the output block's plate capacitance exceeds its half-section | row s22 | Cblk removed from the chip; out sits at the collector DC level and every bench has an external 10 nF block |
| R3.1 | mismatch spreads the passband at the hot corners | rows s21_band_min_mismatch, s21_band_max_mismatch | missed: 8.70 dB at ss_hot, 12.59 dB at ff_hot (signoff/pending) |
| R3.2 | start-up under mismatch at ff_cold | row startup_mismatch | missed: 27.5 to 38.2 µs in all ten samples once the bench ran long enough (signoff/pending) |
| R3.3 | the supply reaches the load without an on-chip block | bench supply (`signoff sim signoff/cdtwa.toml supply --corner tt`) | −6.4 dB at 1 MHz, −2.9 dB at 10 MHz, −7.8 dB at 100 MHz at tt; stated in the datasheet; open |
| R3.4 | the operating point fails at ff_cold under some mismatch samples | sp at ff_cold, 10 samples, outside CI | one sample of ten fails; open (signoff/pending) |
| R3.5 | a DC-coupled load moves the collector level | bench dcload (`signoff sim signoff/cdtwa.toml dcload --corner tt,ss_hot`) | V(c0) 1.00 V at ss_hot, 107 mW at tt; the datasheet requires the external block |
| R3.6 | the crossing of a slow HBT and fast passives at 125 °C | `make crossings` | S21 at 1 GHz 7.96 dB; open (signoff/pending) |

## 2. Terminations in rsil and rppd (DR11)

The table compares bench sp with the 50 Ω terminations Rt and Rb in rppd (as drawn) and in rsil (2 µm × 13.1 µm),
from `make review-run` and `make rsil-study`.

| corner | terminations | S21 1 GHz (dB) | 3 dB bandwidth (GHz) | flatness 1-35 GHz (dB) | S11 / S22 max (dB) |
|---|---|---|---|---|---|
| ss_hot | rppd | 10.12 | 94.6 | 1.94 | −18.8 / −18.8 |
| ss_hot | rsil | 12.25 | 23.0 | 4.63 | −12.5 / −13.0 |
| ff_cold | rppd | 10.12 | > 100 | 1.47 | −23.5 / −17.2 |
| ff_cold | rsil | 7.69 | > 100 | 4.10 | −14.5 / −12.4 |

## 3. Operating point at the five corners

The table gives the dcop figures of `make review-run`.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vb (V) | 0.933 | 0.964 | 1.311 | 0.887 | 0.875 |
| vdd − vb (V) | 1.563 | 1.283 | 0.933 | 1.861 | 1.870 |
| vcas (V) | 1.955 | 1.912 | 1.638 | 2.202 | 1.948 |
| V(c0) (V) | 2.037 | 1.885 | 1.499 | 2.473 | 2.128 |
| cell Ic (mA) | 4.20 | 3.16 | 6.52 | 2.63 | 5.91 |
| 5 mA·T/300 K (mA) | 5.00 | 3.89 | 6.64 | 3.89 | 6.64 |
| difference (%) | −16.0 | −18.7 | −1.7 | −32.4 | −10.9 |
| least CE / CB Vce (V) | 1.08 / 0.92 | 0.98 / 0.88 | 0.78 / 0.67 | 1.31 / 1.14 | 1.14 / 0.93 |
| Rb DC current | 0 | 0 | 0 | 0 | 0 |
| Rdc current (mA/µm) | 0.56 | 0.42 | 0.86 | 0.35 | 0.79 |
| μ at 0.1 / 100 GHz | 4.08 / 2.54 | 4.07 / 2.18 | 4.08 / 2.22 | 4.09 / 3.30 | 4.12 / 3.07 |

The cells no longer follow 5 mA·T/300 K: the bias tracks the HBT's emitter resistance (doc/failures.md, 4.1), so
the difference column shows the law, not an error.
