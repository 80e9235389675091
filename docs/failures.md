# Design failures

Each failure met while building cdtwa, with its cause and the fix that stands now.

## 1. RF core

**1.1 Liso resonated at 21 GHz.** The 2 nH isolation spiral resonated in series with the choke's 25 fF end
capacitance and shorted c0 near 21 GHz: |S22| reached -2.4 dB at 22 GHz with ±2 dB of ripple in S21. A 200 Ω rppd
across Liso damps it; |S22| is now -16 dB or better from 1 to 30 GHz with ideal bias.

**1.2 Collector DC drop too large.** With Rdc at 27 Ω plus about 10 Ω in the choke, Liso and line spirals, V(c0)
was only 1.2 V at tt and the CB sat at 0.47 V. Rdc is now 15 Ω, so V(c0) spans about 1.6 V (ss_hot) to 2.4 V
(ff_cold).

**1.3 The HBT's input resistance shunted the divider.** r_π ∥ Rfeed in parallel with the CE input put a pole near
0.9 GHz at ss_hot: with Cdiv 45 fF and Rfeed 30 kΩ, |S21| fell 1.8 dB from 2 GHz to 1 GHz and read 7.5 dB at 1 GHz.
A resistor across Cdiv (R·Cdiv = r_π·C_in) cannot track r_π, which spans 2 kΩ to 22 kΩ over the corners. The fix
scales the divider up: Cdiv 85 fF with a 30 fF cap_cmim from the CE base to gnd keeps M near 0.53 and moves the
pole down by about 1.8 times.

**1.4 vb headroom at ss_hot.** β is 167 at ss_hot (the plan assumed 280), so a 30 kΩ feed put vb at 2.18 V, above
vdd - 0.4 V = 1.85 V. Rfeed is now 15 kΩ (vb 1.53 V with ideal bias) and the mirror's replica feed is 4 × 15 kΩ.

## 2. Measurement

**2.1 ngspice's resistor temp= does not set the noise temperature as written.** A source resistor with
temp=16.85 made noise at 317 K (the nominal 27 °C is added), so a 3 dB pad read 3.39 dB. The noise bench now uses a
noiseless source resistor and rf.nf adds the source's 4kT₀R at 290 K: F = 1 + v²ₙ/(4kT₀R). dtemp= with an
expression gave no noise at all and is not used.

**2.2 Loop phase on positive feedback.** A loop with its sign flipped first read a phase margin of +225°, since its
low-frequency phase sat just under +180°. rf.loop now places the low-frequency phase in [-270°, 90°), so a
positive-feedback loop reads a margin of 0 or less.

## 3. Bias

**3.1 A Miller capacitor on the mirror's op-amp made an inner positive loop.** It closed through the reference
npn13G2 and oscillated at ss_hot. The mirror has no Miller capacitor now; C1 from iref to the reference's base turns
the reference into an integrator whose speed does not depend on β.

**3.2 A resistor from iref to the level replica latched at the cold corners.** The reference saturated and pulled
the op-amp input below its tail headroom. That DC path is gone.

**3.3 The level path flipped the mirror loop's sign above about 100 kHz.** vb → cells → c0 → vcas → replica is a
positive path with a gain up to 1.4. The replica's target is filtered by 1.2 MΩ and a split 9 pF / 8 pF, which also
presets it to 0.47·vcc during the supply ramp.

**3.4 A high-gain op-amp with lag compensation wound up.** vb overshot to 2.1 V and settled in 14 to 18 µs. A fast
degenerated op-amp into a diode that the output PMOS mirrors settles within the ramp.

**3.5 Tail bias from vcas coupled the c0 path into the op-amp.** The mirror loop's phase margin fell to 23° to 48°
at ff_cold. The tail now comes from vcc.

**3.6 The start-up pull-up drew 1.35 µA at ff_cold.** Its length went from 20 µm to 40 µm; it draws 0.2 to 0.67 µA
once the core runs.

**3.7 The mirror ratio is 4.8 % high at ff_cold (open).** The single-stage op-amp's input error follows the current
that vb sources (35 µA at ff_cold to 168 µA at ss_hot), so at ff_cold the reference sits at 1.06 V against the CE's
1.31 V; the kit's thermal resistance, which scales as Nx^-0.9, adds about 1.8 % even at equal Vce. The cells then run
4.8 % above 4·iref at ff_cold (within 0.4 % at the other corners). Integral action on the reference's Vce, a cascode
on the reference and a higher op-amp gain with a larger C1 were each tried: each held the ratio within 1 % but broke
start-up (12 to 19 µs), the operating point at ff_cold, or the 1.5 V Vce row. The error stands, and S21 at 1 GHz has
0.03 dB of margin at ff_cold.
