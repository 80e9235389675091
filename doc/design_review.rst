Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst corners,
and read a second time once the first circuit was planned (R2). Its two later departures, the output without an
on-chip DC block and the bias that tracks the HBT's emitter resistance, were reviewed the same way on the simulated
circuit (R3). The first cut as landed was reviewed by running its benches, and revision 2 of the plan by estimate
(R4); revision 2 as built, with its return pins and board parts, was reviewed again by running its benches (R5). Each case that held changed the plan or stands open. The table gives the failing case, its severity,
the fix or the reason for none, and the test or run that covers it; doc/review.md gives the results.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - A feed of 10·X(Cdiv) drops 1.5 V at ss_hot and puts vb above the 2.25 V supply.
     - high
     - Feed near 5·X(Cdiv), vb from a PMOS output, vb ≤ vdd − 0.4 V. β at ss_hot proved to be 167, so the feed
       is 15 kΩ.
     - ``make review-run`` (vb, vdd − vb); rows at ss_hot
   * - DR2
     - With an NMOS follower the reference collector sits above BVceo and its base current reverses; the cells
       fall to 0.5-1.5 mA.
     - high
     - An HV op-amp holds the reference at the CE's Vce and drives vb through a PMOS with a bleed.
     - row vce; row bias_loop_pm; cell currents in ``make review-run``
   * - DR3
     - A ratio of 15 needs a reference smaller than Nx = 1; the cells run at 1.3 mA.
     - high
     - K = 4 with an Nx = 1 reference at the cells' density, iref 1.25 mA, replica feed 4·Rfeed.
     - cell currents in ``make review-run``; row s21_1g
   * - DR4
     - An NMOS follower cannot reach vcas ≈ 2.0-2.3 V; the CE saturates at ss_cold.
     - high
     - A PMOS-pass regulator with a bleed, target a replica Vbe plus a share of V(c0).
     - row vce; least CE and CB Vce in ``make review-run``
   * - DR5
     - gm_eff is about 70 mS at Nx = 4, not 85 mS; S21 falls below 9 dB at ss_cold.
     - high
     - Nx = 4, M ≈ 0.5, gm_eff taken from the cell's own simulation.
     - row s21_1g
   * - DR6
     - Rb in DC parallel with Rdc takes up to 45 % of the collector current; V_c leaves no room for the split.
     - medium
     - Rb AC-coupled through 30 pF; all DC through Rdc and the choke.
     - Rb current and Rdc density in ``make review-run``; row vce
   * - DR7
     - Behind Cblk the output sees 14-18 Ω at 0.1 GHz; μ ≈ 1.04.
     - medium
     - Cblk ≥ 30 pF, later removed with R2.2.
     - row mu; mu_0g1
   * - DR8
     - f_B ≈ 90 GHz puts 100 GHz in the stopband; μ ≈ 1.03.
     - medium
     - f_B ≈ 120 GHz (C_sec ≈ 50 fF); loss above the band if needed (it was not).
     - row mu; mu_100g
   * - DR9
     - 20 pF of decoupling resonates with a 1 nH lead near 1 GHz; S21 rises by 2-4 dB.
     - high
     - Rb returns to gnd; 40 pF with 5 Ω in series; every bench feeds vcc through 1 nH and 0.2 Ω.
     - rows s11, s22, s21_1g
   * - DR10
     - Device currents and the gain_cell subcircuit are gone after extraction; a figure name differed from the
       lock.
     - medium
     - Start-up judged on nets and the supply current; the model characterises taps of gain_row; p1db_out_dbm.
     - row startup; bench model, which characterises each tap of the extracted row
   * - DR11
     - rsil terminations (+3100 ppm/K, ±14 %) tilt the response by about ±3.4 dB; bw_3db fails at ss_hot.
     - high
     - Rt, Rb and R_ptat in rppd.
     - ``make rsil-study`` beside ``make review-run``
   * - R2.1
     - r_π ∥ Rfeed shunts the divider: the corner sits near 1 GHz and the 1 GHz-referred rows hide a tilted
       passband.
     - high
     - A pad cap_cmim from the CE base to gnd with a larger Cdiv moves the corner below 1 GHz; a resistor
       across Cdiv was tried and cannot track r_π (2-22 kΩ over the corners). Own rows bound the passband from
       1 to 35 GHz.
     - rows s21_flat, s21_band_min, s21_band_max
   * - R2.2
     - A 30 pF output block's bottom plate adds about 140 fF to a 26 fF half-section; |S22| ≈ −6.4 dB at 30 GHz,
       hidden by the two-terminal model.
     - high
     - No block on the chip; out sits at the collector DC level and needs an external DC block.
     - row s22; every bench has the external block
   * - R3.1
     - Under mismatch the single Nx = 1 reference spreads the cell current by σ 7-11 %; at ss_hot the least |S21|
       to 35 GHz falls to 8.70 dB and at ff_hot the largest reaches 12.59 dB.
     - high
     - Open: a reference averaged over several devices. Listed in signoff/pending.
     - rows s21_band_min_mismatch, s21_band_max_mismatch (ss_hot, ff_hot, 10 samples)
   * - R3.2
     - At ff_cold one mismatch sample settles in 15.97 µs against 15 µs; the supply current settles last. Run
       to 80 µs, every sample and the nominal corner miss (27.5-38.2 µs and 33.5 µs).
     - medium
     - Open: a faster or better-preset level filter in the mirror. Listed in signoff/pending.
     - row startup_mismatch (ff_cold, 10 samples)
   * - R3.3
     - Without the on-chip block the supply reaches the load through the choke at −2.9 dB near 10 MHz.
     - medium
     - Open: an on-chip block whose bottom plate is absorbed in the output half-section, or a stated supply-noise
       limit. The datasheet states the transfer.
     - bench supply (no row bounds it yet)
   * - R3.4
     - The operating point at ff_cold fails for some mismatch samples and with a DC-coupled 1.2 V load, even with
       rshunt.
     - medium
     - Open: nodesets on vb, ioff, c0 and vcas made the failing sample converge; not applied yet.
     - sp at ff_cold with 10 samples (outside CI)
   * - R3.5
     - out DC-coupled to 0 V pulls V(c0) to 1.0 V at ss_hot (S21 at 35 GHz 7.6 dB) and the supply to 107 mW at tt.
     - medium
     - The datasheet requires an external DC block, or a termination near the collector level.
     - bench dcload
   * - R3.6
     - At the crossing of a slow HBT and fast passives at 125 °C the cells run at 8.4 mA and r_π pushes the
       divider's corner past 1 GHz: S21 7.96 dB at 1 GHz.
     - medium
     - Open: a lower divider corner, or a current that does not follow R_ptat's corner. Listed in
       signoff/pending.
     - ``make crossings``
   * - R4.1
     - The divider's high-pass corner is set by the HBT's r_in at 0.3-0.5 GHz: S21 at 0.1 GHz is −5.6 dB at ss_hot and the group delay varies by 43 ps from 1 to 30 GHz.
     - high
     - A compensated divider: R1 across Cdiv, R3 from the base to a decoupled return, R_E in the emitter. The emitter follower was not built (R4.8).
     - rows f_low_mhz, s21_band_min, s21_band_max, s21_flat from 50 MHz; ``make crossings``
   * - R4.2
     - The mirror's level path vb → cells → c0 → vcas → level → mirror is positive feedback behind a 20 µs filter; start-up takes 33.5 µs at ff_cold.
     - high
     - The reference's collector target comes from a vcc divider, so no path runs from c0 into the mirror; the filter is gone.
     - rows startup, startup_mismatch, bias_loop_pm (the cascode probe opens the loop through c0)
   * - R4.3
     - Corners spend 2.66 dB of the 3 dB gain window; mismatch leaves it.
     - high
     - R_E 8 Ω with 400 fF across it, an rsil upper arm and the ratios matched at 10 GHz; the largest mismatch contributor found group by group.
     - passband rows and their mismatch rows; ``make mismatch-groups``
   * - R4.4
     - The swing bench judged Vce at −0.7 dBm out.
     - medium
     - Each tone is scaled from the transient output until its fundamental is within 0.05 dB of 0 dBm, after settling; two windows must agree.
     - bench swing prints out1_dbm, out20_dbm; row vce
   * - R4.5
     - Route (a) makes the bias node carry signal: the gain rises about 6 % per ohm of its impedance.
     - high
     - Two return pins: term for the base line's termination, vbase for the dividers (0.3 % an ohm); each with 5 Ω and 5 Ω + 40 pF on chip against its bond wire.
     - passband rows from 50 MHz; row s11
   * - R4.6
     - R1 and R2 noise is weighted by 1/M².
     - medium
     - M ≈ 0.77 with R1 149 Ω and R3 499 Ω.
     - row nf_20g at every corner
   * - R4.7
     - The compensation holds at one corner only: C_in's spread moves the high-frequency ratio by ±0.5-0.8 dB.
     - high
     - R_E divides C_in's spread by 1 + gm·R_E; R1 in rsil lowers the low-band ratio at the slow corners; the ratios meet at 10 GHz at tt.
     - rows s21_flat, passband rows at ss_hot and ff_cold
   * - R4.8
     - Route (b), a follower, costs noise, power and headroom.
     - medium
     - Not built: by estimate NF 9.2 dB at ss_hot, 20 mW more and vb above its headroom at ss_cold.
     - route study, studies/routes.md
   * - R4.9
     - A new follower would stand above the Vce row.
     - medium
     - No new npn13G2; the swing bench lists every npn13G2 by node.
     - row vce
   * - R4.10
     - The on-chip collector feed takes 2.9 dB below 300 MHz and Cb opens the back termination below 100 MHz.
     - high
     - The collector DC comes from the pin vcol through a 1 µH board choke and an on-chip 40 nH with 500 Ω across it; the back termination returns to the pin back with 10 nF on the board.
     - bench collector (transimpedance at 50 MHz and 10 GHz); passband rows from 50 MHz
   * - R5.1
     - The transient gain 4 µs after the ramp is 7.3 dB at ss_hot: the bias has not settled when the tone starts.
     - high
     - The mirror drives vb through a follower and settles before the tone; see R5.2.
     - row function at every corner
   * - R5.2
     - Start-up depends on the board's capacitors: the mirror charges vbase, term and the input block through xrs and the dividers (54.5 µs with 10 nF on vbase and term).
     - high
     - The dividers' return lost its pin and its board capacitor; term and the input block take 220 pF; the
       mirror's integrator is 10 pF with a zero (doc/failures.md 13.1). The datasheet states the values.
     - row startup; the runs of doc/failures.md 13.1 with 1 nF on the pins
   * - R5.3
     - The mirror loop's margin falls to 41.7° at ff_cold, with the board's 1 nF inside the loop.
     - high
     - An NMOS follower drives vb, a resistor in series with the integrator puts a zero under the follower's gate
       pole, and the pin is gone.
     - row bias_loop_pm
   * - R5.4
     - in and term are DC paths into every base: a DC-coupled 0 V source switches the cells off, one at 1.0 V triples their current.
     - medium
     - The datasheet requires the input block and a capacitor only on term.
     - datasheet, section 1
   * - R5.5
     - The datasheet was the first cut's: four pins, in at 0 V, no board parts; vcol at 3.3 V puts the CE at 1.53 V.
     - medium
     - Datasheet rewritten: every pin's DC level, range and board part; vcol from the same supply as vcc.
     - datasheet, sections 1 and 2
   * - R5.6
     - The board choke's capacitance sets the band near 1 GHz: with 1 pF the least passband is 8.49 dB at 0.78 GHz (ss_hot), and the group delay deviates by 24 ps at 1 GHz at 0.2 pF.
     - medium
     - The datasheet requires a broadband choke of at most 0.2 pF; the group delay is the stretch row's and is recorded, not bound.
     - sp with the choke at 0.2 pF in every bench; gd_dev_ps printed
   * - R5.7
     - Without the term capacitor the base line is unterminated below 100 MHz: 13.0 dB at 50 MHz.
     - medium
     - The datasheet requires the term capacitor.
     - datasheet, section 1
   * - R5.8
     - A 0.25 V supply step reaches the 50 Ω load as a 117 mV pulse.
     - medium
     - Not mended. No row of the specification bounds supply rejection, so signoff/pending does not list it: the datasheet states the transfer as a limitation (section 9), a filtered collector supply is left to the application, and a figure for it is later work.
     - bench supply; datasheet section 9
   * - R6.5
     - A bond wire in series with in and out, like the low-frequency pins', fails the passband, bandwidth, S11, S22 and μ rows.
     - medium
     - The datasheet names in and out as connected directly, without bond wire.
     - datasheet, sections 2 and 3
   * - R6.9
     - R3, each base's feed, is 0.77 to 1.12 times Cdiv's reactance at 1 GHz, not far above it.
     - medium
     - Not mended: four attempts broke the bias loop, start-up or passband (doc/failures.md 16.1).
     - row feed_ratio, signoff/pending
