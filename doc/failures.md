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
start-up (12 to 19 µs), the operating point at ff_cold, or the 1.5 V Vce row. The Vce error stands; the bias law
of 4.1, which came later, took S21 at 1 GHz at ff_cold from 11.97 dB (0.03 dB of margin) to 10.12 dB.

## 4. Passband over the corners

**4.1 The passband left the 9 to 12 dB window at four corners.** With a plain PTAT cell current (5 mA·T/300 K) the
least |S21| from 1 to 35 GHz was 8.33 dB at ss_hot and the largest 13.23 dB at ff_cold. Moving one corner knob at a
time at 20 GHz showed the cause: the HBT's corner alone moves the gain by -1.33 / +1.45 dB, 0.86 / 0.95 dB of it
through the emitter resistance r_e (×1.27 / ×0.73), which is about half of the cell's emitter impedance; the rppd
and cap_cmim corners tilt low against high frequency by about ±1 dB. The fix makes the bias track r_e: the CE is
Nx = 8 at half the density of the Nx = 1 reference, and a PTAT offset current ioff lifts the reference's base
through three of its four feed resistors, so the cells' current rises where r_e rises. The passband now spans
9.16 to 11.82 dB over the five corners.

**4.2 Nx = 8 at the reference's density alone gave a 5.0 dB spread.** As r_e's share fell, the C_in, tf and cjc
terms took over. The cells run below the reference's density with the offset of 4.1 instead.

**4.3 A purely PTAT offset starved ff_cold.** The cells fell to 2.4 mA and the transient gain to 9.02 dB, since the
r_e tracking is strongest at -40 °C where kT/q is least. 930 kΩ from ioff to gnd takes back a Vbe-scaled share, so
ioff rises faster than temperature.

**4.4 Lower cell current raised V(c0) at ff_cold.** The CE reached 1.49 V with a 0 dBm output and start-up took
17 µs, as the mirror's slow level filter drifted the reference's self-heating. icas went from 10 to 6 µA, which
lowers vcas by 0.12 V: 1.36 V and 13.9 µs (as the 24 µs bench judged it; see 6.1).

**4.5 The choke cost 0.6 dB at 20 GHz.** Liso resonated in series with the choke's 25 fF end capacitance. Rdc now
sits between the choke and Liso, Liso is 4 nH and the resistor across it 400 Ω.

**4.6 The 930 kΩ return as one 1800 µm rppd broke the operating point at ff_cold.** ngspice reported a singular
matrix at an inner node of the rppd model during gmin stepping; four 450 µm pieces converge. Near the fast-HBT,
slow-passive cold crossing the operating point still failed in gmin and source stepping, and the transient
fallback failed too; `rshunt=1e12` in the configuration's simulator options lets it converge.

**4.7 A resistor in the CB base and a smaller pad were tried and dropped.** 100 Ω in the CB base cost 0.5 dB of
high-frequency gain at ss_hot, and dropping the pad did not narrow the HBT's spread.

## 5. Found by the review of the departures

**5.1 Mismatch breaks the passband at the hot corners (open).** The single Nx = 1 reference's HBT mismatch spreads
the cell current by σ 6.8 % at ff_hot on its own (MOS mismatch 1.7 %, resistors 0.5 %), and the r_e-tracking law
leaves 0.2 to 0.8 dB of passband margin there: over ten samples the least |S21| to 35 GHz reaches 8.70 dB at ss_hot
and the largest 12.59 dB at ff_hot. A reference of four Nx = 1 units was tried (iref ×4, feeds /4, ioff ×4 with its
return /4, C1 48 pF, the PTAT op-amp's Miller capacitor 3.9 pF to hold its margin): the reference's share of the
cell current's σ fell from 8.5 % to 4.2 %, but the PTAT core's single Q1 (5.0 %) and each cell's own CE (2.2 %)
remain against 0.16 to 0.18 dB of nominal margin, and the kit gives every npn13G2 instance σ 10 % of area mismatch
whatever its Nx. The passband still left the window (8.95 dB at ss_hot, 12.39 dB at ff_hot), while start-up under
mismatch was met on the 24 µs bench (13.6 µs; see 6.1) and the power at tt rose to 55.5 mW. A PTAT core of four and thirty-two units as well
gave 8.89 / 12.13 dB. Neither was taken: the passband's nominal spread over the corners has to narrow first, and the
four-unit reference puts a 48 pF capacitor into the drawn row.

**5.2 Start-up under mismatch at ff_cold (open).** On the 24 µs bench one sample of ten settled in 15.97 µs; run to
80 µs all ten take 27.5 to 38.2 µs (6.1); the supply current is
the last signal to settle, as the mirror's slow level filter (1.2 MΩ with 9 pF / 8 pF) drifts the reference's
self-heating at ff_cold's low cell current.

**5.3 Supply rejection without the on-chip block (not mended; no row bounds it, datasheet section 9).** The supply reaches the load through the choke and Rdc at
−2.9 dB near 10 MHz at tt, where the plan's 30 pF block gave −19.3 dB.

**5.4 Operating point at ff_cold (open).** With all mismatch, sample 1 of sp at ff_cold fails in gmin stepping,
source stepping and the transient fallback, though the same sample starts correctly from the supply ramp. Nodesets
on vb, ioff, c0 and vcas made it converge; they are not applied yet.

## 6. Measurement

**6.1 The start-up bench judged a creeping value as final (start-up open).** The bench ran to 24 µs and took the
last sample as the final value. At ff_cold the cells' current keeps creeping for tens of µs after the ramp (the
supply current goes from 11.16 mA at 12 µs to 11.94 mA at 80 µs), while every net moves by less than 2 %, since
sub-millivolt base steps at -40 °C move the current by several per cent. Judged against the value at 24 µs it
settled in 13.9 µs; judged against the true final value it takes 33.5 µs. The bench now runs to 80 µs, and rf.settle
fails a signal that still moves by more than a quarter of the band over the last quarter of the run. The mirror's
level filter (1.2 MΩ with 9 pF / 8 pF, about 20 µs) is the likely cause; halving and quartering its resistor moved
the miss to other corners (28.7 µs at ff_cold, or 24.2 µs at ss_cold) and broke the loop bench's operating point at
ff_cold, so the filter stands and the row is listed.


## 7. Bias, revision 2

**7.1 The level path's positive loop (start-up fixed).** Removing the 1.2 MΩ filter alone (level straight to the
op-amp) made the mirror oscillate: at tt vb still moved by 37 % over the last 20 µs of the 80 µs bench, and ff_cold
aborted. Taking vcas from a share of vcc (not c0) with a PTAT sink, and keeping the mirror's target at vcas − Vbe,
started in 10.8 to 12.1 µs, but the cascode loop's return ratio then turned by +360° between 25 kHz and 10 MHz: with
the cascode op-amp's output held, vcas → level → mirror → cells → CB base current → vcas is a positive loop, so the
open loop had a right-half-plane pole. The fix that stands gives the mirror's target no path from vcas or c0: a
rhigh divider holds it at 0.472 vcc (R12, R13), within 0.09 V of the old vcas − Vbe target at the five corners.
The reference's Vce follows its target only loosely anyway (the op-amp's input error, note 3.7, is −0.35 to +0.08 V),
and the cell currents moved by at most 1.0 % (ff_cold); the passband at the corners is unchanged (9.16 to 11.82 dB).
Start-up 10.3 to 11.7 µs at the five corners, 11.5 to 11.8 µs over the ten ff_cold samples; every loop ≥ 69.8°.

**7.2 'The temperature limiting function received NaN' (cause found, not mended in the circuit).** It is printed
by ngspice's self-heating limiter for the kit's npn13G2 on a Newton iterate, not by a fault of this circuit: a lone
npn13G2 with 100 kΩ from 2.5 V to its base and 1 kΩ to its collector prints it (with 1 MΩ it does not); a nodeset on
the base, or going straight to gmin stepping (`noopiter`), leaves it. The limiter zeroes only the first NaN of a
run; a later one propagates. That is how sample 3 of sp at ff_cold (all mismatch) fails: gmin stepping, source
stepping and the transient fallback all end on NaN node voltages, while the same sample starts from the supply ramp.
Switching off self-heating on any one group (cells' CB, the reference, the PTAT core) lets it converge, so no
single device is at fault. A nodeset of vb = 0.9 V inside bias_mirror converged it only through the transient
fallback; it is not applied. `rshunt=1e12` stays.

**7.3 A PTAT core of four and thirty-two units.** Q1 as four Nx = 1 instances and the array as thirty-two halves
the core's share of the cell-current spread, but lowered iref by 1.8 % (the units run at a quarter of the density)
and the operating point at ff_cold failed without mismatch. Not taken.

**7.4 Matching (open).** `make mismatch-groups` samples one group's mismatch at a time (mm_ok=0 on every other kit
device) at ff_hot over ten samples. σ of the four cells' mean current: reference HBT 6.2 %, PTAT core 5.0 %, PTAT
op-amp 1.9 %, each cell's CE 1.4 % (3.6 % for one cell), PTAT output mirrors 0.4 %, feeds 0.15 %, the mirror's
op-amp 0.0 %, all together 8.7 %. The reference is the largest; its Nx, iref (M3) and feeds set the bias law and were
not changed, and the kit draws σ 10 % of area per npn13G2 instance whatever its Nx, so only more instances at the
same density narrow it (note 5.1). With the start-up fix the passband under mismatch reads 8.84 dB (ss_hot) and
12.39 dB (ff_hot).

## 8. Low-frequency end, output feed and gain margin

**8.1 Route study: compensated divider against an emitter follower.** Route (a) was built and run on the sp and
noise benches: R1 406 Ω across Cdiv (100 fF), R3 499 Ω from the base to a decoupled return, Cpad 15 fF, emitter
degeneration R_E 3.9 Ω, M about 0.6. At ss_hot it gives f_low 6.4 MHz, |S21| 9.01 to 10.58 dB from 50 MHz to
35 GHz and NF 7.41 dB at 20 GHz; at ff_cold 8.6 MHz, 10.06 to 11.96 dB and 5.44 dB. Route (b) was not built: the
plan's estimate for a follower is NF 9.2 dB at ss_hot even at Nx = 8 (above the 9 dB row), about 20 mW more and
vb at 1.9 V at ss_cold against a 1.85 V limit, so (a) was taken. The runs are listed in studies/routes.md.

**8.2 One bias return for the termination and the dividers.** With Rt and the four lower arms returned to one
pin, the return carried the line's whole terminated current and |S21| rose 0.9 dB near 1 GHz through the bond
wire's impedance (the on-chip part was 15 pF with 10 Ω). Rt now returns to its own pin (term), and the dividers'
arms to the bias pin (vbase), which carries only their current (0.3 % of gain an ohm).

**8.3 Each return pin resonated with its bond wire.** A plain on-chip capacitor behind 1 nH of bond wire and
capacitor ESL gave a 0.4 dB peak near 1 GHz at each of the three return pins. Each return is now a
constant-resistance network: 5 Ω to the pin and 5 Ω with Cz = L/Rz² = 40 pF to gnd, so the return is 5 Ω from
a few MHz up; Rt and Rb are 45 Ω so that each termination stays 50 Ω.

**8.4 The external choke's capacitance resonated with the on-chip choke.** With the collector fed from a pin
through a 1 µH board choke (0.2 to 0.4 pF), its capacitance and the on-chip 20 nH made a series resonance near
1.8 GHz that shunted the back termination: a 1.2 dB dip, S22 -5 dB. A 500 Ω rppd across the on-chip choke, now
40 nH, leaves a 0.5 to 0.9 dB dip near 2 GHz (the collector bench's least transimpedance, 89 to 94 Ω from 50 MHz
to 35 GHz). A smaller choke capacitance or a lossy board choke would remove it; it stays.

**8.5 More cell current did not lift ss_hot's high band.** With degeneration, raising the cells' current at ss_hot
from 26 to 40 mA in total lowered the least |S21| to 35 GHz from 6.9 to 4.9 dB, as the CE and CB ran out of Vce
behind the 15 Ω Rdc. Rdc is now 8.5 Ω; the least |S21| at ss_hot went from 8.44 to 9.02 dB. A larger R_E
(6.7 to 12 Ω) narrowed each corner's tilt but cost 2 to 4 dB of gain that M cannot recover within the line's tap
capacitance; R_E is 3.9 Ω, and the reference's replica feed (4 × 4.25 kΩ, above the cells' 2.5 kΩ equivalent)
gives the cells more current where β is low.

**8.6 The mirror cannot charge the return pins quickly (open).** The mirror's output charges the bias pin's
capacitor, the termination's and the input block through the dividers. With 10 nF and 3.3 nF it slewed at
60 mV/µs and the bias came up after 14 µs; with 1 nF, 1 nF and 470 pF and 100 Ω from the mirror it overshot to
1.08 V and collapsed the collector node for 10 µs; 300 Ω now sits between the mirror and the return. Start-up
takes 13.1 to 25.2 µs (ss_cold last) and at ss_hot the transient gain 4 µs after the ramp is 7.76 dB. Smaller
capacitors (330 pF, 470 pF, 220 pF) gave 9.70 dB at ss_hot but 8.56 dB at tt, and a 1 kΩ resistor slowed it
further. The mirror's output stage and loop belong to the start-up redesign.

## 9. Bias, revision 3: the mirror after the compensated divider

Dcop cell currents (ic_min_ma) before this revision, at tt / ss_cold / ss_hot / ff_cold / ff_hot: 4.7496 / 3.5538 /
7.6429 / 3.4973 / 6.5248 mA; after it 4.7616 / 3.5514 / 7.6837 / 3.4837 / 6.5803 mA (+0.25, -0.07, +0.53, -0.39,
+0.85 %). All runs on the schematic.

**9.1 The mirror's current output put the pin capacitors into its loop (fixed).** M6 sourced vb as a current, so
the 1 nF at vbase, and the 1 nF at term and the 470 pF input block through the dividers, made vb an integrator
below about 0.2 MHz with a zero at 300 Ω × C: a pole-zero doublet inside the loop, crossed at 0.19 MHz. The cells'
current rang for about 5 µs after the ramp (+59 % at 11 µs, -9 % at 15 µs at tt), and M6's 0.5 mA at most
charged the 2.5 nF at 0.19 V/µs at ss_hot, so the transient gain at 5 µs read 7.80 dB there. An NMOS follower M8
now drives vb, its gate vg fed by M6 into R14; the capacitors sit behind a source of a few hundred ohms and leave
the loop. M6 runs at the old output's current density (a quarter of its width and of its current into 208 kΩ),
so the op-amp keeps its balance and the reference its Vce: the cell currents stay within 0.85 % (above). With M6
at full width into 18 kΩ the reference's collector rose 0.36 V and the cells lost 3.8 % (its self-heating).

**9.2 The follower first had 34 to 39° of margin (fixed).** With M6 driving a high-impedance gate, its Cgd was
multiplied by about 50 onto amp_out, a pole near 3 MHz against a 2.2 MHz crossover. A quarter of M6 (and four
times R14) gave 41 to 46°, C1 from 12 to 20 pF 49.6 to 54.7°.

**9.3 Integrator wind-up overshot vb (fixed in part).** While the capacitors charge, the reference is starved and
its collector (C1's output) runs to the supply; discharging C1 afterwards needs vb above its target, and the
follower cannot pull vb down: vb reached 1.17 V and the cells 2 to 3.7 times their current on the 10 µs ramp.
M9 clamps iref at bias + |Vgs| and M10 pulls vb down once vg falls below it. A clamp gated from the op-amp's
source (source1) or tail tracks temperature better and met 11.4 to 15.0 µs, but leaked 1.1 to 2.6 % (source1)
and 8 % (tail) of iref at the hot corners, and broke the ff_cold operating point of the loop bench; not taken.

**9.4 Start-up and the transient gain at 5 µs (open).** Start-up takes 16.5 / 20.5 / 14.5 / 15.4 / 13.5 µs
(ss_cold last; 15.25 to 15.64 µs over the ten ff_cold samples), the transient gain 9.76 / 8.84 / 9.79 / 9.79 /
10.19 dB. The mirror is no longer the limit: after a 1 µs ramp vb is flat within 2 µs at every corner, and the
bases follow through xrs (300 Ω) into the vbase capacitor and, through the dividers, the term capacitor and the
input block (τ about 1 µs): at tt x1 is 5.5 mV short at 5 µs, and the gain read there at ss_cold is 8.84 dB against
9.74 dB at 30 µs. The old 11.13 / 11.84 dB at tt / ss_cold were read during the old overshoot (+41 % of cell
current at 5 µs at tt). xrs drops 4 Ib × 300 Ω, which the bias law counts (by estimate 15 mV of base voltage at tt for 200 Ω less), so it was
not lowered; smaller board capacitors were not tried in this revision.

**9.5 The power row read the overshoot.** The bench averages from 5 to 6 µs after a 1 µs ramp; the old 64.3 mW at
tt included the overshoot. It reads 44.5 mW now (73.4 mW at ff_hot).

**9.6 Matching (open, not sized).** `make mismatch-groups` failed at first: studies/cell_current.spice still had
the old pins; it now carries the application circuit. σ of the mean cell current at ff_hot (ten samples):
reference 6.12 %, PTAT core 5.97 %, cells' CE 2.39 % (5.59 % for one cell), PTAT op-amp 0.89 %, PTAT outputs
0.20 %, feeds 0.19 %, mirror op-amp and output 0.09 %, all 9.34 %. The passband under mismatch: 8.81 to 8.99 dB
at ss_hot (all ten below 9 dB, nominal 9.01 dB) and up to 12.12 dB at ff_hot (one of ten); S21 at 1 GHz 9.98 to
11.47 dB (met). The reference and the PTAT core were not resized in this revision.

**9.7 Operating point.** sp and dcop at ff_cold over ten mismatch samples now converge, sample 3 included. The
'temperature limiting function received NaN' note is still printed in most runs; the cause of 7.2 stands and
nothing was mended.

## 10. Gain margin over the corners

**10.1 The corners' spread lies in the high band, and half of the tilt is the terminations'.** With the compensated
divider of section 8 the passband spans 9.01 dB (ss_hot, 30 GHz) to 11.98 dB (ff_cold, 35 GHz), while from 50 MHz to
4 GHz every corner sits within 10.0 to 10.8 dB. Flipping one of the kit's corners at a time at ss_hot and ff_cold
showed the cause. The resistor corner alone took ss_hot's change from 4 to 35 GHz from -1.28 to -0.19 dB and
ff_cold's from +1.68 to +0.18 dB; the HBT corner moved 35 GHz by 1.4 to 1.7 dB; the capacitor corner moved it by 0.1
to 0.3 dB the other way. Rt and Rb set the gain where the line is short (below a few GHz) and the line's Z0 sets it
above, so their ±10 % rppd corner tilts the band: with both held at their nominal 50 Ω in the slow and fast corners,
ss_hot spans 9.14 to 9.92 dB and ff_cold 10.82 to 11.83 dB, so the low band was centred only because the
terminations' corner lifted the slow corners' low end. The drawn core's extra load (8 fF at each x, 5 fF at each mid
and collector tap, studies/sp_drawn.spice) takes 0.5 to 0.7 dB off above 16 GHz: 8.43 to 11.25 dB.

**10.2 Knobs at the present cell currents (attempt 1, not taken).** R_E sets the cell current through its Widlar
share, so it stayed at 3.9 Ω. A capacitor across R_E (150 fF to 1 pF), Rdc of 2 or 3 Ω, Cdr 20 fF, Rgx 10 Ω, a CB of
Nx = 8, and lines of 145 to 183 pH with Cdiv 140 to 150 fF and Cpad 30 to 50 fF each lifted or lowered the high band
at every corner alike: the distance from ss_hot's least to ff_cold's largest stayed 2.6 to 3.0 dB, and each lift
of ss_hot put ff_cold above 12 dB (150 fF across R_E with Rdc 3 Ω: 9.24 / 12.06 dB; Rdc 2 Ω: 9.21 / 12.01 dB). The
183 pH lines brought μ to 1.04, and Ccb 200 fF with Rgx 100 Ω cut ss_hot's bandwidth to 64 GHz. A supply of 2.75 V
at ss_hot (both Vce about 0.25 V higher) gave only 0.4 dB more at 30 GHz. The cell stands as in section 8.

**10.3 Heavier degeneration with an rsil upper arm (attempt 2, study only).** R_E divides C_in's spread by
1 + gm·R_E: with M raised to keep the gain, the spread at 35 GHz fell from 2.9 dB (3.9 Ω) to 2.4 (6 Ω), 2.05 (8 Ω)
and 1.8 dB (10 Ω). With the bias as it is, the low band then runs highest at ss_hot (11.1 dB at 1 GHz with 8 Ω).
R1 in rsil (its +3100 ppm/K and 14 % corner against R3's rppd) lowers the low-band ratio where the high band is low:
the 1 GHz gain then spans 10.30 to 10.64 dB. With R_E 8 Ω, 400 fF across it, Cdiv 220 fF (M about 0.8), R1 125 Ω
rsil and Rdc 3 Ω (a study copy of the cell, now the product's: 10.6) the passband spans 9.43 dB (ss_cold) to 11.83 dB (ff_hot) on the
schematic and 8.87 to 11.21 dB with the drawn loads; NF at 20 GHz is 4.9 to 6.7 dB and every other sp row is met.
It was not taken then because the larger R_E lowers the cells' current by 15 to 23 %: 3.80 (tt), 2.85 (ss_cold), 6.52
(ss_hot), 2.70 (ff_cold) and 5.23 mA (ff_hot) a cell against 4.75, 3.55, 7.64, 3.50 and 6.52 mA now. Those are the
currents the figures above need; the bias would have to give them with R_E 8 Ω.

**10.4 The collector feed's dip near 2 GHz (open).** Rch 150 or 200 Ω across the on-chip choke moved the dip to
4 GHz and deepened it to 0.6 to 1.2 dB; Rpar 200 Ω across Liso left it and cost 0.2 to 0.3 dB near 16 GHz. No cheap fix was
found; the external choke's capacitance (note 8.4) remains its cause.

**10.5 Crossings with the compensated divider (open).** `make crossings` (six crossings, schematic) meets every
sp, noise and swing row but four. With the HBT slow and the passives fast at 125 °C and 2.25 V the cells run at
9.49 mA (43 % above the PTAT target) with the CE at 0.64 V and the CB at 0.60 V: the least |S21| to 35 GHz is
8.65 dB and the transient gain 8.28 dB (NF 8.28 dB, bandwidth 80.6 GHz). Rdc 3 Ω lifts it to 8.90 dB but puts
ff_cold at 12.005 dB, and 1 Ω gives 8.79 dB; the cause is the bias law's current at that crossing, which the
bias rework owns. Start-up settles in 14.3 to 23.8 µs (five of six above 15 µs, x_hbt_fast_passives_slow_cold last)
and the mirror loop's phase margin is 42.5° at x_hbt_fast_passives_slow_cold; both belong to the bias.

**10.6 The heavier degeneration taken, with its own currents.** The route of 10.3 stood only on its lower cell
current, and that current is what the present bias gives once R_E is 8 Ω: the Widlar share of the larger R_E
lowers the cells to 3.80 (tt), 2.85 (ss_cold), 6.52 (ss_hot), 2.70 (ff_cold) and 5.23 mA (ff_hot), the currents the
study needed. The cell now has R_E 8 Ω with 400 fF across it, Cdiv 220 fF, R1 125 Ω in rsil, and Rdc is 3 Ω. On
the schematic (`signoff sim signoff/cdtwa.toml sp noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0
--schematic`) the passband spans 9.43 dB (ss_cold) to 11.83 dB (ff_hot), NF at 20 GHz is 4.95 to 6.74 dB and the
supply power falls with the current. With the drawn core's estimated loads (studies/drawn_load.toml, bench
sp_drawn) it spans 8.87 dB (ss_cold) to 11.21 dB (ff_hot), so the slow cold corner still needs the drawn row's
base wiring to shrink.

**10.7 The low band sat 1 dB above the middle of the band.** With Cdiv 220 fF and R1 125 Ω the resistive ratio
R3/(R1 + R3) = 0.80 stood above the capacitive ratio that C_in leaves at 10 GHz, so at tt |S21| fell from 10.5 dB
below 1 GHz to 9.45 dB at 10 GHz, and with the drawn core's estimated loads ss_cold reached 8.87 dB at 25 GHz. More
cell current (M3 of ptat_bias 440 µm and 480 µm) raised the whole band but widened its spread (9.19 to 11.64 dB),
and a smaller ioff widened it further (ff_cold 12.33 dB); a smaller capacitor across R_E (300 and 200 fF) lowered
the high band at every corner alike. Cdiv 300 fF with R1 149 Ω (rsil, 20 µm) matches the two ratios at 10 GHz at
tt and gives 9.28 dB (ss_cold) to 11.70 dB (ff_hot) with the estimated loads (studies/drawn_load.toml, bench
sp_drawn, five corners); on the schematic alone ff_hot reaches 12.30 dB at 35 GHz, which the drawn row's loads
take back.

## 11. Layout

**11.1 R_E's straps carried no Via2, so e1 to e4 were open.** The straps along R_E's heads were first drawn with
Via2 painted as 0.19 µm squares, the cut's own size. Magic writes a via layer as cuts fitted inside the painted
area less its enclosure, so a square of the cut's size gives no cut at all: the GDS held no Via2 on R_E, LVS found
e1 to e4 open (each emitter on its Metal3 plate alone) and R_E's heads on nets of their own. The straps now paint
Via2 as a strip 0.3 µm wide along the head's Metal2 (via2_row in layout/gain_row.tcl), which Magic cuts into a row
of vias; LVS matches. A via drawn in Magic is painted as the area it may fill, never as one cut.

**11.2 A notch in the b tap's TopMetal1.** With the 220 fF Cdiv under the CE, R1's b head reached the tap on a
TopMetal1 wire 1.4 µm below Cdiv's top plate: one net, but a notch under TM1.b's 1.64 µm. The wire now runs 1.7 µm
below the plate.

**11.3 The return network's TopMetal2 needed slits.** The row's buses moved up above the larger Ccb, and the
TopMetal2 riser from xrz1 and xrz2 to the bias bus grew to 40 µm by 35 µm, past Slt.c.TM2 (30 µm without a
slit). The riser is now 28 µm wide, with the via stacks under it only; the Metal3 plate still joins both heads.

**11.4 On the extracted row the mirror's loop bench finds no operating point at ff_cold.** With the follower M8,
the clamp M9 and the pull-down M10 drawn (each PMOS in an n-well of its own, tied to its source), `signoff sim
signoff/cdtwa.toml loop --corner ff_cold --samples 0` stops in the mirror probe's deck: gmin and source stepping
fail, then the transient fallback ('timestep too small'; the HBTs' self-heating limiter is handed NaN). The ptat and
cascode decks converge there, the other four corners give the mirror 78.0 to 86.0°, and the schematic 77.3° at
ff_cold. The extraction's floating resistor-body nodes are not the cause: the deck without them failed alike. Besides
its capacitance the extracted row splits each MOS into its fingers, each with its own junction areas; whether that
is the cause was not tried. A nodeset of vb = 0.9 V and iref = 0.95 V in the loop fixture lets it converge; the
loop's margins at the other corners did not move (78.0 to 86.0°).

**11.5 Mismatch samples of bench sp at ff_cold find no operating point on the extracted row (open).** Two of ten
(samples 3 and 6) end as in 11.4, the solver naming a cell's CB (cell 4) as the trouble; the schematic converges in
every sample. Four attempts, none taken: the nodeset of 11.4 in every bench that starts from an operating point let
ff_cold converge but failed five of ten samples at ff_hot, where vb runs at 0.81 V; vb alone at 0.86, 0.90 or 0.92 V
left one or two samples failing at ff_cold or tt; ngspice's transient operating point with a 20 µs supply ramp
(`optran 1 1 1 50n 40u 20u`) converged sample 3 into a state whose bias had not started (S21 −78 dB); drawing the row
without its two dummy HBTs changed nothing. The passband's mismatch rows at ff_cold stand without those two samples,
listed in signoff/pending.

## 12. Bias, revision 4: start-up and the mirror's output stage (attempts, nothing taken)

Dcop cell currents (ic_min_ma, schematic) at tt / ss_cold / ss_hot / ff_cold / ff_hot: 3.8025 / 2.8423 / 6.5474 /
2.6861 / 5.2553 mA; the design is unchanged by this section, so they stand. Start-up 16.78 / 20.78 / 14.25 /
15.40 / 13.73 µs (15.22 to 15.54 µs over the ten ff_cold samples), the transient gain 9.83 / 9.11 / 10.31 / 9.66 /
10.21 dB, the mirror loop 51.5 to 56.8° (ss_cold least), power 37.8 mW at tt.

**12.1 Where the start-up time goes (cause found).** A copy of the startup deck with current probes on the PTAT
output (M3), the reference and the follower showed three parts. (a) Below about 1.8 V (tt) to 2.1 V (ss_cold) of
the ramp vb cannot exceed vcc − Vgs(M8) while M8 charges the return capacitors, so the reference is starved and
its collector (C1's top plate) winds up to M9's clamp, 1.66 V (tt) to 1.84 V (ss_cold) against 0.93 V running.
Unwinding it draws C1·dV/dt through the 17 kΩ replica feed, so the op-amp holds vg at vcc and vb overshoots to
1.15 V (tt, 9 µs) and 1.14 V (ss_cold, 11 µs); the return capacitors charge to it through xrs. (b) The op-amp
then swings vg to 0 and the follower turns off: only M7's 19 µA and M10, which conducts only once vg is a |Vtp|
below vb (a dead band of about 1.7 V), pull vb down, so the 2.5 nF discharge for 3 to 5 µs, vb sags below its
final value and steps back when vg returns (the step at 17.5 µs at ss_cold). (c) The PTAT's output runs 13 to
24 % high during the 10 µs ramp (its Miller capacitor to the gnd-referenced first stage must be charged at the
ramp's rate through the input pair) and falls back within 0.5 µs of its end. In the function bench (1 µs ramp) vb
is flat by 2 µs at every corner; the bases then follow through xrs and the dividers with τ about 1 µs, 3 mV short
at 5 µs at ss_cold.

**12.2 A stronger pull-down and a wider follower (attempt 1, not taken).** M7 at 120 µm (0.13 to 0.25 mA) with M8
at 300 µm gave start-up 13.4 / 15.3 / 14.0 / 12.1 / 11.8 µs, and with M8 at 1000 µm 12.3 / 13.0 / 13.5 / 12.4 /
11.6 µs, the cell currents within 0.05 %. The mirror loop fell to 20 to 32° and 12 to 20°: with more current the
follower's gain into xrs and the capacitors rises from about 0.25 to near 1 (the crossover moves from 1.5 to
2.9 MHz), and a wider M8, or M10 at 400 µm, loads vg, which R14 (208 kΩ) drives. With M8 as drawn, M7 at 30 µm kept 46.3° and gave
16.0 / 19.2 / 14.2 / 14.6 / 13.1 µs; 60 µm gave 36.8° and 15.1 / 18.1 / 14.3 / 14.0 / 11.9 µs. With M7 at 120 µm and M8
at 300 µm, C1 at 40 pF gave 31 to 46° and start-up 13.5 to 14.9 µs at the five corners; C1 at 80 pF restored 47 to 60° but
start-up went back to 15.0 to 16.1 µs, and both are too large to draw.

**12.3 Clamps and the return path (attempt 2, not taken).** An NMOS diode from the reference's collector to its
base (10 and 40 µm) clamped the collector at base + Vt, 1.56 V at ss_cold: within 0.02 µs of no clamp. xrs at
150 Ω took 0.2 to 0.7 µs off (ss_cold 14.65 µs with the attempt-1 stage) but moved the cells by +0.9 to +10.7 %
(ss_hot most, through β); taking 2.26 kΩ off the reference's R4 brought them to −1.8 to +1.3 %, which no single
feed resistor centres at all five corners.

**12.4 The PTAT's Miller capacitor moved to vcc (attempt 3, not taken).** R3 and C1 of ptat_bias from amp_out
to vcc (1.9 pF, 9 pF) left the core unstarted at ss_cold for 80 µs: the capacitor holds amp_out at vcc against
the start-up pull-down. Not taken.

**12.5 What is left.** The start-up needs the wind-up of 12.1 (a) gone without raising the mirror loop's gain: a
clamp on the reference's collector within about 0.3 V of its running value that does not leak at the hot corners,
or a pull-down on vb outside the small-signal path (its gate not on vg). The transient gain is met at all five
corners on the schematic. Matching (the reference and the PTAT core as more unit instances) was not sized in this
revision; σ of the cells' mean current stands at 9.3 % (note 9.6).

## 13. Start-up, revision 5

**13.1 The board's capacitors set the start-up, and the mirror's follower set its margin.** With the follower of
section 9 the mirror must still charge every capacitor behind `bias` through xrs and the dividers: 1 nF on vbase,
1 nF on term and the 470 pF input block. At ss_cold the follower cannot lift vb until vdd passes about 2 V, the
reference starves, its 20 pF integrator winds up, vb then overshoots to 1.15 V and sags back as the follower cuts
off: start-up took 20.8 µs (`signoff sim signoff/cdtwa.toml startup --corner ss_cold --samples 0 --schematic`).
Dropping the vbase capacitor and taking 220 pF for term and the input block gave 11.5 to 14.7 µs, but the mirror
loop fell to 41 to 47°: the vbase capacitor had lowered the follower's gain at the loop's crossover, and with it gone
the pole at the follower's gate (R14, 208 kΩ, with M8's and M10's gates, near 0.8 MHz) took the margin. A larger
degeneration of the op-amp's pair or a larger C1 gained only 2 to 5°. A 5.5 kΩ resistor (R15) in series with C1 puts
a zero under that pole, and C1 could then shrink to 10 pF, which also halves the wind-up: start-up 12.1 to 12.7 µs at
the five corners and 12.5 to 12.7 µs over the ten ff_cold samples, mirror loop 76 to 78°, cell currents unchanged.
With 1 nF put back on vbase ss_cold took 16.4 µs again, so the bias node has no pin now: the dividers' lower arms
carry only their own current, and the pin's capacitor had moved the passband by under 0.05 dB. The term capacitor
and the input block stay at 220 pF; f_low moved from 6 to 9 MHz down to 2.4 to 3.6 MHz. The wind-up is smaller, not gone: at ss_cold
the cells still run at up to 4.5 times their final current for about 1 µs at the end of the ramp (cell 1's emitter
111 mV against 24.7 mV at 10 µs; R_E then carries 0.56 mA/µm and Rdc 0.75 mA/µm, both under rppd's 1.2 mA/µm) before
settling from 12.5 µs on (bench startup, `signoff run signoff/cdtwa.toml`). It is left as it is.

**13.2 A four-unit reference did not narrow the passband under mismatch (attempt).** `make mismatch-groups` at
ff_hot with the present cell gives σ of the cells' mean current 5.7 % from the reference HBT, 4.3 % from the PTAT core,
2.0 % from the cells' own CE (4.6 % for one cell) and 7.2 % in all. Four Nx = 1 reference units at the same density
(iref, ioff, C1 × 4; the replica feed, R15 and ioff's return / 4) held the cell currents within 1.6 % and started in
12.0 to 12.7 µs, but the largest |S21| to 35 GHz over ten samples at ff_hot stayed 12.69 dB on the schematic (12.67 dB
with one unit), the operating point at ff_cold failed and the supply power rose by 8 mW. Not taken: the high band's
peak under mismatch follows the cells themselves more than the shared reference.

**13.3 The passband's peak under mismatch is one high-current sample (attempt).** On the extracted row the largest
|S21| to 35 GHz over ten samples at ff_hot is 12.65 dB, in one sample only (sample 8), whose supply current is 33 %
above nominal (30.5 against 22.9 mA; σ 2.77 mA over the ten); the nine others stay within 11.25 to 11.98 dB
(`signoff sim signoff/cdtwa.toml sp --corner tt,ss_hot,ff_hot --samples 10`). A PTAT core of four and thirty-two
units at the same currents lowered σ of the supply current to 2.41 mA and that sample to 12.51 dB, but lowered the
nominal cell currents by up to 2.1 % (ss_hot), and with it the least |S21| under mismatch to 9.03 dB. Not taken; the
row stays listed, with this attempt, 13.2 and 5.1 (four-unit references) and 7.3 (the PTAT core of the revision
before) recorded.

## 14. Model

**14.1 A constant transconductance put the model 0.45 dB high below 10 GHz.** The first cut of the cell took gm and
one lag from the tap's y21 at 20 GHz alone. The model met |S21| at 20 GHz within 0.03 dB at tt, but stood 0.45 to
0.5 dB above the transistors from 300 MHz to 10 GHz and 0.5 dB below them at 35 GHz, because the emitter capacitor
bypasses R_E more as the frequency rises: the tap's transconductance at the base rises from 50.3 mS at 1 GHz to
54.2 mS at 25 GHz while its phase lags by 6°. A zero and a second pole (tz, tp) now carry the bypass, and gm, tz, tp
and tau are fitted to the tap's transconductance from 1 to 30 GHz (1.2 % worst error at tt). The model then follows
the transistors within 0.12 dB from 300 MHz to 35 GHz and within 0.7 ps of group delay from 1 to 30 GHz (bench model,
`signoff sim signoff/cdtwa.toml model --corner tt --samples 0`, comparing its amplifier.s2p and model.s2p).

**14.2 A negative base resistance and input conductance.** With R_E's capacitor the HBT's input resistance turns
negative with frequency (the emitter impedance seen through β is capacitive), and at the base node the real part of
the transistor's admittance falls from 0.058 mS at 1 GHz to −0.15 mS at 19 GHz at tt; at ff_cold it is negative
(−1.7 µS) already at 1 GHz, and the characterisation stopped there on "gin not positive". Both r_b and g_in are now
floored at 0 and the run prints a note for each tap that needed it. They are small beside the feed R3 (2 mS), and
the model's agreement at 20 GHz is 0.02 to 0.10 dB at the five corners with the floors in place.

## 15. The row redrawn for current and resistance

**15.1 Via arrays beside the kit's own cuts.** The first R_E head plates drew their Via1 array over the head's
Metal1, where Magic's rppd already places its own row of Via1: 1216 V1.b errors (`signoff run signoff/gain_row.toml
--only drc`). The plate's Via1 array now starts V1.b (0.22 um) beyond the generator's row (0.395 to 0.585 um past
the body's end); its Via2 array covers the whole plate.

**15.2 A larger head contact changed the resistor.** Magic's rppd generator takes `end_contact_size`; at 0.7 um it
drew R_E's body 0.22 um long in place of 0.5 um (PolyRes 128/0 in build/gain_row.gds), and signoff's LVS does not
compare resistor bodies, so the extraction would have simulated a shorter R_E. Not taken: R_E keeps the
generator's head and its 73 contacts a head.

**15.3 The wiring's resistance still costs 0.3 to 0.5 dB and 6 to 12 % of the cells' current (three attempts,
target missed).** `signoff sim studies/gain_row_rc.toml sp cells --corner tt -D parasitics=rc` against
`-D parasitics=c` (target: S21 within 0.3 dB, each cell's current within 2 %):
- attempt 1, the first cut (every path in via arrays, the TopMetal2 mesh, ground posts beside every cell): S21 at
  1 GHz 9.01 against 10.25 dB, least passband 8.52 against 9.63 dB, cells 3.33 to 3.35 against 3.80 mA (−12 %);
- attempt 2, R_E's heads carried out on 6 um Metal1 and Metal2 plates with Via1 and Via2 arrays, the emitter plate
  doubled on Metal4 and Metal5, the ground stack under R_E taken to the bottom edge, Ce's ground plate up beside
  the MIM into the mesh: 9.81 against 10.25 dB, cells 3.53 to 3.63 mA (−4.7 to −7.2 %);
- attempt 3, the row as it stands after 15.4 (smaller x and c stacks, mesh windows): at tt 9.84 against 10.26 dB,
  least 9.31 against 9.75, largest 10.43 against 10.82, cells −6.8 to −9.8 %; at ss_hot 9.83 / 10.20 dB, −9.1 to
  −11.9 %; at ss_cold 9.93 / 10.34 dB, −6.0 to −8.7 % (ff_cold and ff_hot alike).
Cause, read from the extraction (build/signoff/gain_row_rc.sim.sp+cells/cells/gain_row/rc/flat.res.ext): Magic
ties each resistor's terminal to one end of its head and lumps the head's contacts at its middle, 0.71 ohm apart on
R_E's ground head in cells 1, 3 and 4 (0.36 ohm in cell 2); each head's 73 contacts add 0.2 ohm. R_E's foot is then
0.85 ohm from the ground port and its e end 0.32 ohm from the CE's emitter, about 1.2 ohm beside R_E's 8 ohm.
signoff joins the reference HBT's emitter to the ground port itself, which the extraction puts at one gnd pin (the
last drawn, the right-hand one), so the mesh between a cell and that pin counts in full. A third gnd pin at the
row's centre moved the port there and gained 0.08 dB and up to 1.5 %; it is taken in 15.5.

**15.4 The arrays took the least passband gain at ss_cold below 9 dB.** The first cuts raised the RF nets' wiring
capacitance (`make layout-caps`): c 6.0 to 13.3 fF, x 10.0 to 17.0, b 5.5 to 9.1, mid 5.0 to 24.5, e 20.9 to 63,
and the whole amplifier's least |S21| at ss_cold fell from 9.14 to 8.62 dB (`signoff sim signoff/cdtwa.toml sp
--corner ss_cold`). Scaling each net's extracted capacitance back to its old figure (an `extracted` netlist in
build/) gave +0.15 dB for c, +0.19 for x, +0.07 for b, +0.02 for mid and −0.01 for e: most of it is the plates'
edges (Magic's perimeter capacitance, 28 to 40 aF/um a side). Fix: each stack only as large as its figure or
budget asks (c: 6 x 9 cuts, TopVia1 3 x 5; x: 4 x 9 cuts, 1.0 ohm with Cdiv), R1 fed on Metal1 at the base bar's
end, R3 and Cpad moved beside Cdiv, R1's b stack 3 x 4 cuts (2.8 ohm beside R1's 149), windows in the TopMetal2
mesh over the x stack and the c taps, the bias bus's Metal4 left off under the c taps, no ioff bus along the row
(its pin at the mirror), the buses 2.5 um lower. Now c 7.7, x 12.9, b 6.5, mid 23.3, e 60.3 fF; least |S21| at
ss_cold 9.01 dB, largest at ff_hot 11.59 dB. A 6.5 um mesh bridge over each c tap lowered the mesh's resistance
but put ss_cold at 8.998 dB, so the c taps have none.

**15.5 Three more attempts at the resistance targets, not taken: they broke operating points elsewhere.** Read from
the operating point of bench cells with `parasitics = "rc"` at tt, the cells' current falls for two reasons: the
bias node sits 1.6 mV low, and each cell's emitter path carries about 1 ohm more than R_E.
- The bias feed. xrs (300 ohm, vb to the cells' bias) stood last in the mirror's row, 300 um from the reference's
  feed rfeed, with its vb and bias heads on 0.5 um Metal2 rises, single cuts and 0.8 um Metal3 tracks. The
  extraction puts 78 ohm between xrs's bias head and the bias bus and 58 ohm of vb between the two feeds, in series
  with the 300 ohm that the mirror counts, at the cells' 21 uA of base current. With xrs first in the mirror's
  row, its vb head strapped on Metal1 to rfeed's and its bias head up Via2 and Via3 arrays to a 2 um Metal4 riser
  into the bias bus, the bias node came within 0.1 mV of the capacitance-only figure.
- A third gnd pin at the row's centre, over the reference HBT: the extraction makes the last-drawn gnd pin the
  ground port, and signoff ties the reference's emitter to that port, so the mesh between a cell and the port
  counts in full.
- R_E drawn as four parallel fingers of 6.22 um (0.8 um apart for EXTB.b), which LVS merges into the schematic's
  one: each finger's heads reach their own arrays (eight fingers gave the same as four).
At tt the three together gave S21 at 1 GHz −0.08 dB, the passband's least −0.11 and largest −0.18 dB, and the
cells −2.2 to −4.2 % (`python3 studies/rc_study.py --corner tt`); the centre pin and the fingers alone −0.15 to
−0.26 dB and −4.4 to −6.3 %. But on the whole amplifier (`signoff run signoff/cdtwa.toml`, capacitance only) the
three together left bench noise at ff_cold, bench swing at −40 °C and 2.75 V, ss_cold mismatch sample 5 and
ff_hot sample 2 of bench sp without an operating point (transient fallback, 'timestep too small'), the rc
extraction at ff_cold too; the centre pin and fingers alone left ss_cold sample 5. Ngspice's options
`itl1=400 gminsteps=40 srcsteps=40` in bench sp made every ss_cold sample fail. Not taken; the row keeps the
layout of 15.3, and `rc-study` stands in signoff/pending with these figures. The remaining emitter-side ohm sits
mostly where the extraction ties each resistor head's terminal (0.33 ohm to the mesh in cell 2, 2.9 to 5.8 ohm
branches in cell 3, cells drawn alike).

**15.6 The redrawn row's emitter plate over its collector plate (open).** On the redrawn row bench model stops at
four corners (signoff/pending, cdtwa:spec:model_agreement). At ss_hot the fit of gm, a zero and two poles misses the
tap's transconductance by 4.1 %, worst at 30 GHz, the top of its band (1.9 % at 9 GHz). Rerun on the same extracted
netlist with one group of its capacitors scaled (rf.model with the fit's limit lifted, outside the project): the
12.9 fF from each e plate (Metal3, 9.96 um tall over the CE) to the mid plate (Metal2) under it at a tenth, 3.3 %;
every capacitor on mid at a fifth, 3.0 %; every capacitor on e at 0.35, 3.4 %; x's at 0.75, no change. The
coupling is a collector-emitter capacitance of the CE that the cell's fit does not carry. Not mended: the emitter
current leaves over the CE toward R_E on the plate that the current figure sizes, so taking it off the mid plate
means a new cell floor plan (emitter plate below the CE, clear of the x stack) or a model cell that carries C_ce.

## 16. Base feed against the division capacitor

**16.1 R3 is the divider's lower arm, not a feed (four attempts, nothing taken).** The specification's block list asks
each base's rppd feed to far exceed the divider's reactance at 1 GHz; row feed_ratio (bench feed, rf/feed.py) takes
that as ten times. R3 (rppd 1 um x 1.66 um) was sized for the divider's ratio R3/(R1 + R3), so it is 0.77 to 1.12
times 1/(2π·1 GHz·Cdiv) (`signoff sim signoff/cdtwa.toml feed --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`). At ff
Cdiv is 10 % small and R3 9 % low, so the feed must be at least 6.5 kOhm at tt. Such a feed drops Ib·R3 between the
return and the base: 6 mV at ff_cold (β 2930) to 214 mV at ss_hot (β 214, 6.55 mA), against 0.5 to 15 mV through
R3 now (bench dcop at the five corners on the schematic, with the cells' and the reference's Ic and Ib printed as well,
outside the project). Each attempt below split the cell's input into a feed R3 from the bias node and a lower arm R5 (rppd
1 um x 1.81 um, 537 ohm, so that R3 ∥ R5 is the old 499 ohm at RF) to a return `ret` that keeps the 5 ohm and 40 pF
and no other DC path. The attempts are edits of the capacitance-extracted row (`signoff extract
signoff/gain_row.toml gain_row`) made by studies/feed_rule.py and simulated in its place by studies/feed_rule.toml
(`make feed-study`: benches levels, sp, feed, loop, startup, function and power at the five corners, then sp over
ten mismatch samples at the four outer corners; attempt 0 is the row as drawn). The layout was not redrawn, so a
drawn feed would add its wiring at x. Figures are against attempt 0.
- Attempt 1, the reference's feed lengthened to carry the new drop: R3 1 um x 26 um (6.8 kOhm), the mirror's fourth
  feed resistor (ioff to the reference's base) 52 um in place of 8 um. The cells' emitter voltage (their current
  through R_E) moved +3.3, +0.1, −11.2, +4.6 and +7.9 % (tt, ss_cold, ss_hot, ff_cold, ff_hot); at 40 um and 60 um
  the hot corners moved in opposite senses as well (ss_hot −4.5 % with ff_hot +14 % at 60 um). The reference's base
  current cannot stand in for the cells': their ratio is 2.4 at ff_cold and 4.7 at ss_hot, because the reference
  runs at 3.1 to 5.3 times less current than a cell and at another density. The least passband gain at ss_cold
  fell to 8.93 dB (9.01 as drawn), 0.08 dB of it at 20 GHz with the current unchanged: the 26 um feed's own
  capacitance at x. Fails s21_band_min; the ptat loop's fixture also found no operating point at ff_hot.
- Attempt 2, the mirror holding the bases themselves: the reference's feed chain fed from `ret`, whose DC is the
  mean of the four bases, and its fourth resistor 1 um, so the feed's drop leaves the cells' bias. The sp rows held
  at the five corners (passband 9.07 to 11.61 dB). But the mirror loop's phase margin fell to 14 to 20° at four
  corners (the return's 40 pF behind R3/4 puts a pole near 2 MHz inside it), and at ss_hot the mirror left
  regulation: vb had to reach 1.24 V, the follower's gate stood at 2.24 V against the 2.25 V supply, and the cells
  ran 22 % more current. Fails bias_loop_pm.
- Attempt 3, attempt 2 with xrs shorted (an rppd 40 um wide, 0.5 um long, about 3 ohm) and the mirror's integrator at four times its size (40 pF): the margin rose
  to 46 to 56° (row 45°), the sp rows held (9.07 to 11.61 dB) and feed_ratio was 10.2, but at ss_hot the
  follower's gate stayed at 2.20 V, the mirror's loop gain at 36 dB against 55 to 66 dB elsewhere, and the cells at
  +26 %: the base current no longer set back the cells' bias at low β, as R3's drop had.
- Attempt 4, attempt 3 with that term rebuilt in the mirror: the feed chain's three upper resistors 5 um, the fourth
  1 um, ioff 1.25 times (ptat_bias M14 3.0 um wide, its return 4 x 360 um), and the feed 0.5 um x 13.2 um
  (6.8 kOhm, a quarter of attempt 1's area). The cells moved +1.2, +2.1, +5.0, +4.2 and −0.1 %, the follower's
  gate at ss_hot 2.08 V; feed_ratio 10.38 (ff_cold) to 15.8; the passband 9.05 (ss_cold) to 11.55 dB (ff_hot).
  The mirror loop's margin was 50 to 58° at four corners and its fixture found no operating point at ff_hot.
  In start-up the bias overshoots and then hangs: at ss_hot the cells sat 24 % high (e1 72 mV against 58 mV)
  from 10 to 18 us with vb at 1.23 V and the follower at its rail, and settled at 21.5 us; at tt vb overshot to
  1.45 V at 10 us, the cells to 4.7 times their current (supply 67.7 mA), before settling at 13.6 us
  (bench startup, startup.txt read at both corners). Start-up took 16.8 us at ss_cold and 21.5 us at ss_hot (row
  15 us); the transient gain at tt was 6.64 dB (row 9 dB), its tone in the dip after the overshoot (vb 0.80 V
  against 0.91 V); the power bench drew 93.6 mW at ss_cold.
  Under mismatch (bench sp, ten samples at the four outer corners) the least passband gain was 8.64 dB at
  ss_cold (4 of 10 below 9 dB, sample 9 without an operating point) and the largest 12.15 dB at ff_hot and
  12.11 dB at ff_cold (8.46, 12.29 and 12.24 as drawn). The fixed seeds draw per instance in netlist order, so an
  edited netlist draws other samples: the same circuit with other instance names gave 8.80, 12.49 and 12.36 dB.
  Either way the start-up and transient-gain rows fail, so nothing was taken.
Cause: a feed of ten times the reactance moves 0.2 V of base-current drop into the bias at the slow hot corner,
where the mirror's follower has no room for it at 2.25 V, and no passive replica in the mirror tracks a base
current that spans 0.9 to 31 uA over the corners; with the bases inside the mirror's loop instead, the loop
and the start-up have to be designed again. Not mended: R3 stays as drawn and feed_ratio stands in signoff/pending
at 0.77. A mend needs a mirror that holds the bases, with output headroom for the feed's drop at ss_hot, a loop
that keeps its margin with the return's pole inside it, and a start-up that brings it to its operating point.

## 17. Layout rules that the sign-off's DRC does not show

**17.1 The ground mesh's bands stood 4.5 um apart (TM2.bR).** Band A's top (y_ce + 10.4 = 32.5 um) and band B's
bottom (37.0 um) left 4.5 um of space between two TopMetal2 lines 14.6 um and 25.5 um wide. At the four cells the
windows over the c taps cut that run into pieces of 34 to 36 um, but over each dummy column it ran 84 um between the
posts' straps, at (−50, 34.75) and (450, 34.75): the SG13G2 Layout Rules' recommended TM2.bR asks 5.0 um beside a line
wider than 5 um over a run of more than 50 um. signoff's drc passed the row: the kit's KLayout deck writes TM2.bR as a
separation between TopMetal2 and its own wide part, which reported nothing on a test layout of two such lines 4.5 um
apart over 100 um (run_drc.py --table=topmetal2). Fix: band B starts TM2.bR above band A (25.0 um wide), set from
the rule's name in layout/gain_row.tcl; layout/mesh_space.py measures the rule in the GDS and tests/test_layout.py
runs it on known-answer lines and on the row. The extracted row's e fell by 0.08 fF and c by 0.01 fF (`signoff
extract signoff/gain_row.toml gain_row`, layout/netcap.py); the least passband at ss_cold stays 9.01 dB (`signoff sim
signoff/cdtwa.toml sp --corner ss_cold`).
