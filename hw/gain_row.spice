* ==============================================================================
* gain_row.spice  --  four gain cells and their bias mirror
* ==============================================================================

.subckt gain_row b1 b2 b3 b4 c1 c2 c3 c4 iref ioff vcas vcc gnd

* cells, one per line tap
xcell1 b1 c1 vb vcas gnd gain_cell
xcell2 b2 c2 vb vcas gnd gain_cell
xcell3 b3 c3 vb vcas gnd gain_cell
xcell4 b4 c4 vb vcas gnd gain_cell

* reference, drawn between cells 2 and 3
xmirror iref vb vcas vcc gnd ioff bias_mirror

.ends gain_row
