* ==============================================================================
* passband_re8.spice  --  study copy: heavier degeneration, rsil upper arm
* ==============================================================================

* Cells renamed so that they stand beside the product's. Each differs from
* hw/ only where marked; the bias blocks are the product's.

* the row's mirror is not a listed cell, so it comes from its netlist
.include ../build/bias_mirror.spice

.subckt gain_cell_re8 b c vb vcas gnd x e mid
* R1 125 ohm rsil (was 406 ohm rppd): its +3100 ppm/K and 14 % corner
* lower the low-band ratio where the high band is low
xr1     b     x     gnd   rsil w=1e-6 l=16.91e-6 m=1 b=0
xr3     vb    x     gnd   rppd w=1e-6 l=1.66e-6 m=1 b=0
xq2     c     cb    mid   gnd   npn13G2 Nx=4
xr2     vcas  cb    gnd   rppd w=5e-6 l=0.5e-6 m=1 b=0
* Cdiv 220 fF (was 100 fF): M 0.8 against the larger R_E
xc1     b     x     cap_cmim w=12.06e-6 l=12.06e-6 m=1
xc2     x     gnd   cap_cmim w=3.1e-6 l=3.1e-6 m=1
xq1     mid   x     e     gnd   npn13G2 Nx=8
* R_E 8 ohm (was 3.9 ohm) with 400 fF across it
xr4     e     gnd   gnd   rppd w=24.89e-6 l=0.5e-6 m=1 b=0
xce     e     gnd   cap_cmim w=16.28e-6 l=16.28e-6 m=1
xc3     cb    gnd   cap_cmim w=25.8e-6 l=25.8e-6 m=1
.ends gain_cell_re8

.subckt gain_row_re8 b1 b2 b3 b4 c1 c2 c3 c4 iref ioff vcas vcc gnd vbase
xcell1  b1 c1 bias vcas gnd x1 e1 mid1 gain_cell_re8
xcell2  b2 c2 bias vcas gnd x2 e2 mid2 gain_cell_re8
xcell3  b3 c3 bias vcas gnd x3 e3 mid3 gain_cell_re8
xcell4  b4 c4 bias vcas gnd x4 e4 mid4 gain_cell_re8
xmirror iref vb vcas vcc gnd ioff bias_mirror
xrs     vb    bias  gnd   rppd w=2e-6 l=2.04e-6 m=1 b=0
xrz1    bias  vbase gnd   rppd w=40e-6 l=0.5e-6 m=1 b=0
xrz2    bias  damp  gnd   rppd w=40e-6 l=0.5e-6 m=1 b=0
xcz     damp  gnd         cap_cmim w=163e-6 l=163e-6 m=1
.ends gain_row_re8

.subckt collector_line_re8 c1 c2 c3 c4 out c0 vcc gnd back vcol
xl1     c0 c1  gnd spiral l=62.5p q=15 fq=20e9 cp=1.5f
xl2     c1 c2  gnd spiral l=125p  q=15 fq=20e9 cp=3f
xl3     c2 c3  gnd spiral l=125p  q=15 fq=20e9 cp=3f
xl4     c3 c4  gnd spiral l=125p  q=15 fq=20e9 cp=3f
xl5     c4 out gnd spiral l=62.5p q=15 fq=20e9 cp=1.5f
xc1     c1 gnd cap_cmim w=4.30e-6 l=4.30e-6 m=1
xc2     c2 gnd cap_cmim w=4.30e-6 l=4.30e-6 m=1
xc3     c3 gnd cap_cmim w=4.30e-6 l=4.30e-6 m=1
xc4     c4 gnd cap_cmim w=4.30e-6 l=4.30e-6 m=1
xr1     c0 ret gnd rppd w=10e-6 l=1.46e-6 m=1 b=0
xc5     damp gnd cap_cmim w=163e-6 l=163e-6 m=1
xr6     ret damp gnd rppd w=40e-6 l=0.5e-6 m=1 b=0
xr7     ret back gnd rppd w=40e-6 l=0.5e-6 m=1 b=0
xl6     vcol feed gnd spiral l=40n q=15 fq=0.5e9 cp=40f
xr5     vcol feed gnd rppd w=2e-6 l=3.6e-6 m=1 b=0
* Rdc 3 ohm (was 7.5 ohm): Vce at ss_hot
xr2     feed choke gnd rppd w=75e-6 l=0.6e-6 m=1 b=0
xl7     choke c0 gnd spiral l=4n q=15 fq=5e9 cp=4f
xr3     choke c0 gnd rppd w=2e-6 l=2.82e-6 m=1 b=0
xr4     vcc bypass gnd rppd w=40e-6 l=0.5e-6 m=1 b=0
xc6     bypass gnd cap_cmim w=163.3e-6 l=163.3e-6 m=1
.ends collector_line_re8

.subckt cdtwa_re8 in out vcc gnd vbase term back vcol
xbase   in b1 b2 b3 b4 gnd term             base_line
xrow    b1 b2 b3 b4 c1 c2 c3 c4 iref ioff vcas vcc gnd vbase  gain_row_re8
xcol    c1 c2 c3 c4 out c0 vcc gnd back vcol  collector_line_re8
xptat   vcc gnd iref icas ioff              ptat_bias
xcas    vcc gnd icas vcas c0                cascode_bias
cwb1    b1 gnd 5f
cwb2    b2 gnd 5f
cwb3    b3 gnd 5f
cwb4    b4 gnd 5f
cwc1    c1 gnd 5f
cwc2    c2 gnd 5f
cwc3    c3 gnd 5f
cwc4    c4 gnd 5f
.ends cdtwa_re8
