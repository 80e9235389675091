Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst corners,
and read a second time once the first circuit was planned (R2). Its two later departures, the output without an
on-chip DC block and the bias that tracks the HBT's emitter resistance, were reviewed the same way on the simulated
circuit (R3). Each case that held changed the plan or stands open. The table gives the failing case, its severity,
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
     - row startup; the model bench (not built yet)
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

