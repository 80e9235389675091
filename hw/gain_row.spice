* ==============================================================================
* gain_row.spice  --  four gain cells, their bias mirror and return
* ==============================================================================

.subckt gain_row b1 b2 b3 b4 c1 c2 c3 c4 iref ioff vcas vcc gnd

* cells, one per line tap; each divider's lower arm returns to bias
* Base, emitter and CE collector come up as nets of the row, so that benches
* probe them by one name on the schematic and on the extracted row.
xcell1 b1 c1 bias vcas gnd x1 e1 mid1 gain_cell
xcell2 b2 c2 bias vcas gnd x2 e2 mid2 gain_cell
xcell3 b3 c3 bias vcas gnd x3 e3 mid3 gain_cell
xcell4 b4 c4 bias vcas gnd x4 e4 mid4 gain_cell

* reference, drawn between cells 2 and 3
xmirror iref vb vcas vcc gnd ioff bias_mirror

* mirror output into the decoupled return
* About 300 ohm: it drops 4 Ib x 300 ohm, which the mirror's replica feed
* counts, so it is part of the bias law; the mirror's follower drives it.
xrs     vb    bias  gnd   rppd w=2e-6 l=2.04e-6 m=1 b=0

* return decoupling: 5 ohm with 40 pF to gnd
* The dividers' lower arms carry only their own current, so bias needs no pin:
* a board capacitor there moved the passband by under 0.05 dB but charged
* slowly at start-up (ss_cold, 16.4 us with 1 nF).
xrz2    bias  damp  gnd   rppd w=40e-6 l=0.5e-6 m=1 b=0
xcz     damp  gnd         cap_cmim w=163e-6 l=163e-6 m=1

.ends gain_row
