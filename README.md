# cdtwa

cdtwa is a 50 Ω broadband gain block for the receive path of a 100 Gb/s-class optical receiver, placed after the
TIA. It is a capacitive-division traveling-wave amplifier in IHP SG13G2: four npn13G2 cascode cells between a base
line and a collector line of lumped spirals, each cell's input divided by a series cap_cmim so that its loading on
the base line falls by M ≈ 0.40. It runs from 2.25 to 2.75 V and -40 to 125 °C, gives 9 to 12 dB of flat gain to
at least 35 GHz at every corner, and biases itself from a PTAT reference through a mirror that makes the cells'
current track the HBT's emitter resistance.

```
 in ──Lb/2── b1 ──Lb── b2 ──Lb── b3 ──Lb── b4 ──Lb/2── Rt ── gnd                        base_line
             │         │         │         │
       ┌─────┴─────────┴─────────┴─────────┴─────┐  vb  ┌─────────────┐ iref, ioff ┌───────────┐
       │ gain_row: 4 × gain_cell                 │◄─────│ bias_mirror │◄───────────│ ptat_bias │
       │ (Cdiv, Cpad, rppd feed, CE + CB npn13G2)│      └─────────────┘            └─────┬─────┘
       │                                         │◄──── vcas ── cascode_bias ◄──── icas ─┘
       └─────┬─────────┬─────────┬─────────┬─────┘                   ▲ senses c0 (RC)
             c1        c2        c3        c4
 gnd ─Cb─Rb─ c0 ──Lc/2── c1 ──Lc── c2 ──Lc── c3 ──Lc── c4 ──Lc/2── out ── external DC block
             └── Liso ── Rdc ── Lch ── vcc (damped decoupling to gnd)                     collector_line
```

## Results

The table gives the worst value of each row over the five corners (tt; ss and ff at both temperature ends and their
supply end), from `signoff run signoff/cdtwa.toml` on the schematic with wire-load estimates. No layout is
extracted yet, and the model rows have no bench yet.

| row | limit | worst | at | status |
|---|---|---|---|---|
| S21 at 1 GHz | 9 to 12 dB | 10.12 / 10.74 dB | ss_hot, ff_cold / tt | met |
| 3 dB bandwidth | ≥ 35 GHz | 94.6 GHz | ss_hot | met |
| largest S11, 1-30 GHz | ≤ −7 dB | −18.8 dB | ss_hot | met |
| largest S22, 1-30 GHz | ≤ −7 dB | −17.2 dB | ff_cold | met |
| noise figure at 20 GHz (.noise) | ≤ 9 dB | 6.60 dB | ss_hot | met |
| least μ, 0.1-100 GHz | ≥ 1.05 | 2.18 | ss_cold | met |
| largest npn13G2 Vce, 0 dBm out, 2.75 V | ≤ 1.5 V | 1.36 V | ff, -40 °C | met |
| supply power | ≤ 80 mW | 45.9 mW | tt | met |
| transient gain, -20 dBm at 10 GHz after power-up | ≥ 9 dB | 9.82 dB | ff_cold | met |
| start-up settling from a 10 µs ramp | ≤ 15 µs | 33.5 µs | ff_cold | missed |
| bias loop phase margin | ≥ 45° | 72.6° | ff_cold | met |
| S21 at 1 GHz, 10 mismatch samples | 9 to 12 dB | 10.18 / 11.47 dB | tt | met |
| least / largest S21, 1-35 GHz (own rows) | 9 to 12 dB | 9.16 / 11.82 dB | ss_hot / ff_hot | met |
| flatness, 1-35 GHz (own row) | ≤ 3 dB | 1.94 dB | ss_hot | met |
| least / largest S21, 1-35 GHz, 10 mismatch samples (own rows) | 9 to 12 dB | 8.70 / 12.59 dB | ss_hot / ff_hot | missed |
| start-up settling, 10 mismatch samples (own row) | ≤ 15 µs | 38.2 µs | ff_cold | missed |
| model against transistors at 20 GHz | ≤ 0.7 dB | | | not built |

What is not met or not built yet is listed in signoff/pending, which CI prints. The datasheet is doc/datasheet.md;
the review table is doc/review.md; design failures and their fixes are in doc/failures.md.

## Set-up and tests

The project needs ngspice, xschem, GNU make, Python 3 with pip, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and
the sign-off command `signoff`, which runs the benches at every corner and judges each row. Only the last line of
`signoff run`, SIGNOFF PASS, is signed off; SIGNOFF OPEN means every failure is on the pending list.

Set up, then run the main job (S-parameters and noise at the typical corner, with the results table):

    make setup sim

Run the tests (known answers of the RF measurement code, then the whole sign-off):

    make test

## Layout of the project

| folder | contents |
|---|---|
| hw/ | leaves in xschem (gain_cell, bias_mirror, base_line, collector_line, ptat_bias, cascode_bias), gain_row and the top cdtwa in SPICE, the spiral model |
| bench/ | ngspice decks: sp, noise, swing, power, function, startup, dcop, supply, dcload, and the loop fixture |
| rf/ | S-parameter, noise-figure, settling and loop-gain measurements (numpy, scikit-rf) |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | known-answer tests; cases/ holds their inputs, faults/ the planted faults |
| doc/ | design review, datasheet, review table, failure notes, plots |

Other make targets record runs longer than CI needs: `review-run` (operating point and S-parameters at the five
corners), `rsil-study` (the lines with rsil terminations at ss_hot and ff_cold), `crossings` (six crossings of the
specification's ranges, studies/crossings.toml) and `plots` (doc/sparams.png and doc/noise.png).
