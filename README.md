# cdtwa

cdtwa is a 50 Ω broadband gain block for the receive path of a 100 Gb/s-class optical receiver, placed after the
TIA. It is a capacitive-division traveling-wave amplifier in IHP SG13G2: four npn13G2 cascode cells between a base
line and a collector line of lumped spirals. Each cell's input is a compensated divider, a series cap_cmim with an
rsil resistor across it and an rppd lower arm, so that its loading on the base line falls while the gain holds
from a few MHz up. It runs from 2.25 to 2.75 V and -40 to 125 °C, gives 9 to 12 dB of flat gain from 50 MHz to
beyond 35 GHz at every corner, and biases itself from a PTAT reference through a mirror whose follower drives the
cells' bias return. The gain cells and the mirror (gain_row) are drawn in Magic and extracted.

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

## Results

The table gives the worst value of each row over the five corners (tt; ss and ff at both temperature ends and their
supply end), from `signoff run signoff/cdtwa.toml` with gain_row drawn and extracted and the other blocks as
schematics, and with the board parts of hw/application.spice in every bench. The drawn core alone passes
`signoff run signoff/gain_row.toml` (DRC, LVS, S21 at 1 GHz at the five corners). The last three rows are the
model's (model/cdtwa.va, with each tap characterised at the corner by bench model); the two stretch rows gate
nothing.

| row | limit | worst | at | status |
|---|---|---|---|---|
| S21 at 1 GHz | 9 to 12 dB | 10.01 / 10.40 dB | ff_hot / ff_cold | met |
| 3 dB bandwidth | ≥ 35 GHz | 79.9 GHz | ss_hot | met |
| largest S11, 1-30 GHz | ≤ −7 dB | −10.1 dB | ss_hot | met |
| largest S22, 1-30 GHz | ≤ −7 dB | −18.5 dB | ss_hot | met |
| noise figure at 20 GHz (.noise) | ≤ 9 dB | 6.69 dB | ss_hot | met |
| least μ, 0.1-100 GHz | ≥ 1.05 | 1.69 | ss_cold | met |
| largest npn13G2 Vce, 0 dBm out, 2.75 V | ≤ 1.5 V | 1.40 V | ff, -40 °C | met |
| supply power | ≤ 80 mW | 41.8 mW | tt | met |
| transient gain, -20 dBm at 10 GHz after power-up | ≥ 9 dB | 9.34 dB | ss_cold | met |
| start-up settling from a 10 µs ramp | ≤ 15 µs | 12.65 µs | ss_hot | met |
| bias loop phase margin | ≥ 45° | 75.2° | ff_cold | met |
| S21 at 1 GHz, 10 mismatch samples | 9 to 12 dB | 9.79 / 10.87 dB | tt | met |
| f_low, 3 dB below the 10 GHz gain (own row) | ≤ 50 MHz | 3.2 MHz | ss_hot | met |
| least / largest S21, 50 MHz-35 GHz (own rows) | 9 to 12 dB | 9.01 / 11.59 dB | ss_cold / ff_hot | met |
| flatness, 50 MHz-35 GHz (own row) | ≤ 3 dB | 2.05 dB | ff_hot | met |
| base feed R3 over 1/(2π·1 GHz·Cdiv) (own row) | ≥ 10 | 0.77 | ff_cold, ff_hot | missed |
| least S21, 50 MHz-35 GHz, 10 mismatch samples at the four outer corners (own row) | ≥ 9 dB | 8.46 dB | ss_cold, 4 samples | missed |
| largest S21, 50 MHz-35 GHz, 10 mismatch samples at the four outer corners (own row) | ≤ 12 dB | 12.29 dB | ff_hot (2 samples) and ff_cold (1) | missed |
| start-up settling, 10 mismatch samples (own row) | ≤ 15 µs | 12.72 µs; sample 8 did not complete | ff_cold | missed |
| model against transistors, S21 at 20 GHz | ≤ 0.7 dB | 0.045 dB at tt; not measured at the other four | tt | missed |
| group delay, 1-30 GHz, model (stretch) | within ±6 ps | 12.8 ps at tt; not measured at the other four | tt | missed |
| output P1dB at 20 GHz, model (stretch) | ≥ 0 dBm | 5.49 dBm at tt; not measured at the other four | tt | open |

The table is that of the redrawn gain_row (via arrays, ground mesh, dummy cells; doc/datasheet.md, section 8.8), extracted with
its wiring capacitance; with its resistance too (`make rc-study`) the cells run 5.7 to 11.9 % less current and S21
falls 0.33 to 0.51 dB (signoff/pending, rc-study). On the redrawn row bench model's tap characterisation fails at
four corners (signoff/pending, cdtwa:spec:model_agreement). The transistors' group delay varies by 11.0 (ff_cold) to 16.1 ps (ss_hot) about its mean from 1 to 30 GHz; the model places the cause in the collector feed's resonance with the board choke at
1.78 GHz, between the group delay's minimum at 1.70 GHz and |S21|'s at 1.84 GHz (tt; doc/datasheet.md, section 6.3). The transistors' output P1dB at 20 GHz is 5.41 dBm at tt and 5.11 dBm at
ss_hot (`make large-signal`, on the row before the redraw), against the model's 5.72 and 8.65 dBm: the model
compresses in the cells only. On the redrawn, extracted row the operating point of ff_cold mismatch sample 4 of bench
sp does not converge (doc/failures.md 11.5), so the mismatch rows there rest on nine samples. What is not met is listed in
signoff/pending, which CI prints. The datasheet is doc/datasheet.md, the review table doc/review.md, the design
review doc/design_review.rst, and design failures with their fixes are in doc/failures.md.

## Set-up and tests

The project needs ngspice, xschem, Magic, OpenVAF (`openvaf`, for the model), KLayout's Python module in
`$PYTHON_EXE` (for the kit's npn13G2 PCells), GNU make, Python 3 with pip, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`,
which runs the benches at every corner, checks the drawn core's DRC and LVS and judges each row. Only the last line of
`signoff run`, SIGNOFF PASS, is signed off; SIGNOFF OPEN means every failure is on the pending list.

Set up, then run the main job (S-parameters, noise and the model's figures at the typical corner on the extracted
core, with the results table):

    make setup sim

Run the tests (known answers of the RF measurement code, then the whole sign-off of both configurations,
signoff/cdtwa.toml and signoff/gain_row.toml):

    make test

## Layout of the project

| folder | contents |
|---|---|
| hw/ | leaves in xschem (gain_cell, bias_mirror, base_line, collector_line, ptat_bias, cascode_bias), gain_row and the top cdtwa in SPICE, the spiral model, the board parts (application.spice) |
| layout/ | the Magic script of gain_row and its PCell, EXTBlock, picture and capacitance scripts; the checks of its current-sized paths and of its TopMetal2 space (TM2.bR) |
| model/ | cdtwa.va, the OpenVAF model of N line sections with per-tap cells |
| bench/ | ngspice decks: sp, noise, swing, power, function, startup, dcop, supply, dcload, collector, p1db, and the fixtures of the loop and model benches |
| rf/ | S-parameter, noise-figure, settling, loop-gain and compression measurements, and the model bench's tap characterisation (numpy, scipy, scikit-rf) |
| signoff/ | the two configurations, the locked limits and the pending list |
| studies/ | recorded runs outside CI: crossings, device-group mismatch, the drawn-load study, the route study, the transistor power sweep, a compressed tone held for 60 ns, the attempts at the base-feed rule |
| tests/ | known-answer tests; cases/ holds their inputs, faults/ the planted faults |
| doc/ | design review, datasheet, review table, failure notes, plots |

`make model` compiles model/cdtwa.va to build/cdtwa.osdi, which every simulation loads. `make layout` writes
build/gain_row.gds and `make layout-png` the picture doc/gain_row_layout.png. Other make
targets record runs longer than CI needs: `review-run` (operating point and S-parameters at the five corners),
`rsil-study` (the lines with rsil terminations at ss_hot and ff_cold), `q10-study` (the line spirals at Q = 10),
`crossings` (six crossings of the
specification's ranges, studies/crossings.toml), `mismatch-groups` (the cell-current spread, one device group's
mismatch at a time), `layout-caps` (the drawn row's wiring capacitance), `plots` (doc/sparams.png,
doc/noise.png, doc/group_delay.png and doc/model.png), `large-signal` (output P1dB at 20 GHz and group delay on the transistors,
tt and ss_hot, about 6.5 minutes a corner), `plots-large-signal` (that run, then doc/p1db.png) and `feed-study` (the
attempts at the base-feed rule on edited copies of the extracted row, doc/failures.md 16.1).
