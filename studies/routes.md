# Route study: the low-frequency end

Route (a), the compensated divider, is the design in hw/ as committed with this note. Its figures come from
`signoff sim signoff/cdtwa.toml sp noise --corner ss_hot,ff_cold --samples 0` on the schematic.

| figure | ss_hot | ff_cold |
|---|---|---|
| f_low_mhz | 6.36 | 8.57 |
| least / largest S21, 50 MHz to 35 GHz (dB) | 9.01 / 10.58 | 10.06 / 11.96 |
| s21_1g_db | 10.42 | 10.58 |
| gd_dev_ps (1 to 30 GHz) | 14.96 | 10.79 |
| nf_20g_db | 7.41 | 5.44 |
| supply current (mA) | 32.3 | 15.1 |

Route (b), an emitter follower ahead of the CE, was not built. By the plan's estimate it gives NF 9.2 dB at
ss_hot with an Nx = 8 follower, about 20 mW more supply power and vb at 1.9 V at ss_cold against a 1.85 V
limit, so it would miss the noise row where route (a) has 1.6 dB of margin.
