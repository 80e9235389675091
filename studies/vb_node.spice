* cdtwa bias node vb with its external capacitor and low-ohm feeds (stand-in)
* ==============================================================================
* vb_node.spice  --  mirror driving a decoupled, low-ohm bias node
* ==============================================================================
* Stand-in for the compensated divider: each cell's base is fed from vb through
* {rcell} (R2 of the divider) and vb is a pin with 3.3 nF, 1 nH and 0.1 ohm outside.
* The mirror's output PMOS drives vbint; {rf} joins vbint to vb, and the reference's
* replica feed starts at vbint, so the mirror loop does not see the 3.3 nF.
* The control block reads rf = 300 ohm as written.
* The replica feed {rrep} each (four in series) is a stand-in chosen so that the
* cells run near their present current at tt; the bias law's values are not set here.

.param rcell=300 rf=300 rrep=1.4k cext=3.3n

.subckt gain_cell_si b c vb vcas gnd
rfeed   vb    x     {rcell}
XQ2 c cb mid gnd npn13G2 Nx=4
XR2 vcas cb gnd rppd w=5e-6 l=0.5e-6 m=1 b=0
XC1 b x cap_cmim w=6.645e-6 l=6.645e-6 m=1
XC2 x gnd cap_cmim w=3.60e-6 l=3.60e-6 m=1
XQ1 mid x gnd gnd npn13G2 Nx=8
XC3 cb gnd cap_cmim w=25.8e-6 l=25.8e-6 m=1
.ends gain_cell_si

* bias_mirror as drawn, with vbint, rf and the stand-in replica feed
.subckt bias_mirror_si iref vb vcas vcc gnd ioff
XQ1 iref base gnd gnd npn13G2 Nx=1
rrep1   vbint feed1 {rrep}
rrep2   feed1 feed2 {rrep}
rrep3   feed2 ioff  {rrep}
rrep4   ioff  base  {rrep}
XC1 iref base cap_cmim w=89u l=89u m=1
XR7 vcc bias gnd rppd w=0.5u l=619u m=1 b=0
XM1 bias bias gnd gnd sg13_hv_nmos w=4u l=4u ng=1 m=1
XM2 vcc level source1 gnd sg13_hv_nmos w=20u l=2u ng=2 m=1
XM3 diode iref source2 gnd sg13_hv_nmos w=20u l=2u ng=2 m=1
XR8 source1 tail gnd rppd w=0.5u l=15u m=1 b=0
XR9 source2 tail gnd rppd w=0.5u l=15u m=1 b=0
XM4 tail bias gnd gnd sg13_hv_nmos w=17.5u l=4u ng=1 m=1
XR10 vcc diode_source gnd rppd w=0.5u l=12.4u m=1 b=0
XM5 diode diode diode_source vcc sg13_hv_pmos w=100u l=0.5u ng=5 m=1
XR11 diode amp_out gnd rppd w=0.5u l=1.7u m=1 b=0
XM6 vbint amp_out vcc vcc sg13_hv_pmos w=400u l=0.5u ng=20 m=1
XM7 vbint bias gnd gnd sg13_hv_nmos w=15u l=4u ng=1 m=1
XC4 vbint gnd cap_cmim w=44.7u l=44.7u m=1
XR12 vcc level gnd rhigh w=1u l=76u m=1 b=0
XR13 level gnd gnd rhigh w=1u l=68u m=1 b=0
XC5 level gnd cap_cmim w=36u l=36u m=1
rfo     vbint vb    {rf}
.ends bias_mirror_si

.subckt cdtwa_si in out vb vcc gnd
xbase   in b1 b2 b3 b4 gnd                  base_line
xcell1  b1 c1 vb vcas gnd gain_cell_si
xcell2  b2 c2 vb vcas gnd gain_cell_si
xcell3  b3 c3 vb vcas gnd gain_cell_si
xcell4  b4 c4 vb vcas gnd gain_cell_si
xmirror iref vb vcas vcc gnd ioff bias_mirror_si
xcol    c1 c2 c3 c4 out c0 vcc gnd          collector_line
xptat   vcc gnd iref icas ioff              ptat_bias
xcas    vcc gnd icas vcas c0                cascode_bias
.ends cdtwa_si

.param vdd=2.5
.options method=gear reltol=1e-4

* 10 us supply ramp through its lead
vsup    sup   0     dc {vdd} pwl(0 0 10u {vdd})
llead   sup   lead  1n
rlead   lead  vcc   0.2

* amplifier, its terminations and the external capacitor on vb
xdut    in    out   vb    vcc  0  cdtwa_si
rsrc    in    0     50
cblock  out   outx  10n
rload   outx  0     50
lext    vb    vbx   1n
rext    vbx   vby   0.1
cext    vby   0     {cext}

* small-signal test current into vb
iprobe  0     vb    dc 0 ac 1

.control
tran 20n 40u 0 200n
let isupply = -i(vsup)
wrdata vb_startup.txt v(vb) v(xdut.vcas) v(xdut.xcell1.x) v(xdut.c0) isupply
meas tran vb_v find v(vb) at=39u
let ivb = (v(xdut.xmirror.vbint) - v(vb))/@r.xdut.xmirror.rfo[resistance]*1e3
meas tran ivb_ma find ivb at=39u
op
let ic1_ma = @q.xdut.xcell1.xq1.qnpn13g2[ic]*1e3
print ic1_ma
ac dec 20 1e6 3e9
let zvb = mag(v(vb))
meas ac zvb_50m_ohm find zvb at=50e6
meas ac zvb_100m_ohm find zvb at=100e6
meas ac zvb_300m_ohm find zvb at=300e6
meas ac zvb_1g_ohm find zvb at=1e9
meas ac zvb_max_ohm max zvb from=50e6 to=3e9
.endc

.end
