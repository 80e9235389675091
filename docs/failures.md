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
