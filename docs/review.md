# Review table

Each finding of the plan's design review (DR1 to DR11) and of its second reading (R2.1, R2.2) has a test or a
recorded run. The results below come from the schematic with wire-load estimates: `signoff run
signoff/cdtwa.toml` (every row, five corners), `make review-run` (benches dcop and sp at the five corners) and
`make rsil-study` (bench sp at ss_hot and ff_cold with rsil terminations). No layout is extracted yet.

## 1. Findings

The table names, for each finding, the row or run that shows it and what it shows now.

| id | finding | test or run | result now |
|---|---|---|---|
| DR1 | the base feed's DC drop leaves vb no headroom | `make review-run` (dcop: vb_v, vdd_minus_vb_v); rows s21_1g, bw_3db, nf_20g at ss_hot | vdd − vb ≥ 0.79 V at every corner (ss_hot), against 0.4 V; Rfeed is 15 kΩ because β is 167 at ss_hot, not 280; rows met |
| DR2 | the mirror's reference is over-stressed and runs hotter than the cells | row vce (bench swing counts the reference and every bias npn13G2); row bias_loop_pm (loop mirror); dcop ic_error_pct | reference Vce 0.94 to 1.27 V; vce row met (1.41 V worst); mirror loop 73° to 83°; cells within 0.4 % of 4·iref except +4.8 % at ff_cold (docs/failures.md 3.7) |
| DR3 | a mirror ratio of 15 cannot be drawn | dcop ic_error_pct; row s21_1g | K = 4 (Nx = 1 reference, Nx = 4 CE), iref 1.26 mA; cell current −8.1 % to +15.8 % of 5 mA·T/300 K, mostly R_ptat's rppd corner; s21_1g met (9.38 to 11.97 dB) |
| DR4 | vcas cannot be reached by an NMOS follower | row vce at 2.75 V, -40 and 125 °C; dcop vce_ce_min_v, vce_cb_min_v | PMOS-pass regulator; least CE / CB Vce 1.07 / 0.79 V at ss_cold and 1.03 / 0.57 V at ss_hot; vce row met |
| DR5 | gm_eff of 85 mS cannot be reached | row s21_1g at every corner | Nx = 4, M ≈ 0.54; S21 at 1 GHz 9.38 (ss_hot) to 11.97 dB (ff_cold) |
| DR6 | the back termination carries collector DC | dcop rb_dc_ua, rdc_ma_per_um at ff_hot; row vce | Rb carries no DC (Cb 30 pF); Rdc (15 Ω, 30 µm) carries 29.5 mA at ff_hot, 0.98 mA/µm |
| DR7 | μ at 0.1 GHz falls below 1.05 | row mu; sp prints mu_0g1 | μ(0.1 GHz) ≥ 3.37 at every corner; the on-chip Cblk is gone (R2.2), the external block is in every bench |
| DR8 | μ at 100 GHz falls below 1.05 | row mu; sp prints mu_100g | f_B ≈ 127 GHz; μ(100 GHz) ≥ 2.38 at every corner without a loss network |
| DR9 | the decoupling resonates with the supply lead | rows s11, s22, s21_1g with the 1 nH + 0.2 Ω lead in every bench | 40 pF with 5 Ω in series; |S11| ≤ −20.2 dB, |S22| ≤ −15.4 dB from 1 to 30 GHz |
| DR10 | three measurements can't be made on the flat extracted row | bench startup judges nets (vb, vcas, four bases, c0) and the supply current; figure names as the lock reads them | settle 10.6 to 11.6 µs; the model bench is not built yet (signoff/pending) |
| DR11 | rsil terminations tilt the response by ±3.4 dB | `make rsil-study` beside `make review-run` | see section 2: with rsil the bandwidth at ss_hot is 20.5 GHz |
| R2.1 | the HBT's input resistance puts the divider's corner near 1 GHz | rows s21_flat, s21_band_min, s21_band_max (own) | Cdiv 85 fF with a 30 fF pad; flatness ≤ 2.13 dB; the 9 to 12 dB window from 1 to 35 GHz is missed at four corners (signoff/pending) |
| R2.2 | the output block's plate capacitance exceeds its half-section | row s22 | Cblk removed from the chip; out sits at the collector DC level and every bench has an external 10 nF block |

## 2. Terminations in rsil and rppd (DR11)

The table compares bench sp with the 50 Ω terminations Rt and Rb in rppd (as drawn) and in rsil (2 µm × 13.1 µm),
from `make review-run` and `make rsil-study`.

| corner | terminations | S21 1 GHz (dB) | 3 dB bandwidth (GHz) | flatness 1-35 GHz (dB) | S11 / S22 max (dB) |
|---|---|---|---|---|---|
| ss_hot | rppd | 9.38 | 98.3 | 2.13 | −20.2 / −17.9 |
| ss_hot | rsil | 11.50 | 20.5 | 4.66 | −13.2 / −12.4 |
| ff_cold | rppd | 11.97 | > 100 | 1.26 | −23.7 / −15.4 |
| ff_cold | rsil | 9.55 | > 100 | 4.07 | −14.6 / −11.7 |

## 3. Operating point at the five corners

The table gives the dcop figures of `make review-run`.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vb (V) | 1.022 | 1.021 | 1.452 | 0.943 | 1.013 |
| vdd − vb (V) | 1.474 | 1.226 | 0.793 | 1.803 | 1.731 |
| vcas (V) | 2.072 | 2.011 | 1.880 | 2.231 | 2.096 |
| V(c0) (V) | 2.027 | 1.896 | 1.643 | 2.349 | 2.093 |
| cell Ic (mA) | 5.04 | 3.57 | 6.15 | 4.50 | 7.40 |
| 5 mA·T/300 K (mA) | 5.00 | 3.89 | 6.64 | 3.89 | 6.64 |
| error (%) | +0.7 | −8.1 | −7.3 | +15.8 | +11.5 |
| least CE / CB Vce (V) | 1.18 / 0.80 | 1.07 / 0.79 | 1.03 / 0.57 | 1.31 / 1.00 | 1.27 / 0.76 |
| Rb DC current | 0 | 0 | 0 | 0 | 0 |
| Rdc current (mA/µm) | 0.67 | 0.48 | 0.82 | 0.60 | 0.98 |
| μ at 0.1 / 100 GHz | 3.41 / 2.79 | 3.44 / 2.38 | 3.44 / 2.38 | 3.37 / 3.38 | 3.38 / 3.17 |
