* ==============================================================================
* model_twin.spice  --  plain-SPICE twin of model/cdtwa.va for two sections
* ==============================================================================

* The model's equations written again with ideal L, R and C: the cell's lag is
* a unit buffer into an RC node after the zero-pole pair (an RC node of tp, m, and
* v(m) + tz/tp (v(xi) - v(m))), its tanh output a B source. Every value is off
* its default, and tap 1 differs from tap 2 in every parameter. The test reads
* the .param lines below into the model's card (with n=2); gsign=-1 flips the
* cells' sign in the twin only.

* base line and far termination
.param lb=110p qb=12 fqb=25e9 cpb=4f
.param rt=47 rt_damp=6 ct_damp=30p rt_pin=4

* collector line, back termination and feed
.param lc=140p qc=18 fqc=15e9 cpc=2.5f
.param r_back=43 r_back_damp=7 c_back_damp=50p r_back_pin=3
.param l_feed=30n q_feed=12 fq_feed=0.7e9 cp_feed=30f r_feed=600 r_dc=4
.param l_iso=5n q_iso=10 fq_iso=4e9 cp_iso=5f r_iso=350

* bias return
.param r_ret=250 r_ret_damp=4 c_ret=50p

* tap 1
.param cbt_1=6f cct_1=30f cdiv_1=280f r1_1=160 r3_1=470 cpad_1=12f rb_1=25
.param cin_1=55f gin_1=0.8m tz_1=4p tp_1=2.5p tau_1=1.2p gm_1=60m vx_1=0.09 go_1=25u co_1=14f

* tap 2
.param cbt_2=4f cct_2=36f cdiv_2=320f r1_2=140 r3_2=530 cpad_2=18f rb_2=15
.param cin_2=70f gin_2=1.3m tz_2=3p tp_2=1.5p tau_2=0.7p gm_2=40m vx_2=0.13 go_2=15u co_2=19f

* spiral: series l with r = 2 pi fq l / q, cp to gnd at each end
.subckt twin_spiral a b gnd l=1p q=1 fq=1 cp=1f
lcoil   a     coil  {l}
rcoil   coil  b     {6.283185307179586*fq*l/q}
cpa     a     gnd   {cp}
cpb     b     gnd   {cp}
.ends twin_spiral

.subckt cdtwa_twin in out vcc gnd term back vcol gsign=1

* base line: in -- lb/2 -- b1 -- lb -- b2 -- lb/2 -- far
xlb0    in    b1    gnd  twin_spiral l={lb/2} q={qb} fq={fqb} cp={cpb/2}
xlb1    b1    b2    gnd  twin_spiral l={lb} q={qb} fq={fqb} cp={cpb}
xlb2    b2    far   gnd  twin_spiral l={lb/2} q={qb} fq={fqb} cp={cpb/2}

* far termination
rfar    far   ret_b {rt}
rfard   ret_b damp_b {rt_damp}
cfard   damp_b gnd  {ct_damp}
rterm   ret_b term  {rt_pin}

* collector line: c0 -- lc/2 -- c1 -- lc -- c2 -- lc/2 -- out
xlc0    c0    c1    gnd  twin_spiral l={lc/2} q={qc} fq={fqc} cp={cpc/2}
xlc1    c1    c2    gnd  twin_spiral l={lc} q={qc} fq={fqc} cp={cpc}
xlc2    c2    out   gnd  twin_spiral l={lc/2} q={qc} fq={fqc} cp={cpc/2}

* back termination
rbk     c0    ret_c {r_back}
rbkd    ret_c damp_c {r_back_damp}
cbkd    damp_c gnd  {c_back_damp}
rbkp    ret_c back  {r_back_pin}

* feed: vcol -- l_feed || r_feed -- r_dc -- l_iso || r_iso -- c0
xlfeed  vcol  feed  gnd  twin_spiral l={l_feed} q={q_feed} fq={fq_feed} cp={cp_feed}
rfeed   vcol  feed  {r_feed}
rdc     feed  choke {r_dc}
xliso   choke c0    gnd  twin_spiral l={l_iso} q={q_iso} fq={fq_iso} cp={cp_iso}
riso    choke c0    {r_iso}

* bias return
rret    bias  gnd   {r_ret}
rretd   bias  damp_r {r_ret_damp}
cret    damp_r gnd  {c_ret}

* cell 1
ccbt1   b1    gnd   {cbt_1}
ccct1   c1    gnd   {cct_1}
cdiv1   b1    x1    {cdiv_1}
rdiv1   b1    x1    {r1_1}
rlow1   x1    bias  {r3_1}
cpad1   x1    gnd   {cpad_1}
rb1     x1    xi1   {rb_1}
cin1    xi1   gnd   {cin_1}
rin1    xi1   gnd   {1/gin_1}
epole1  pole1  gnd   xi1  gnd  1
rpole1  pole1  m1    1k
cpole1  m1     gnd   {tp_1/1k}
blead1  lead1  gnd   v={v(m1) + tz_1/tp_1*(v(xi1) - v(m1))}
elag1   lag1  gnd   lead1  gnd  1
rlag1   lag1  d1    1k
clag1   d1    gnd   {tau_1/1k}
bgm1    c1    gnd   i={gsign*gm_1*vx_1*tanh(v(d1)/vx_1)}
rgo1    c1    gnd   {1/go_1}
cco1    c1    gnd   {co_1}

* cell 2
ccbt2   b2    gnd   {cbt_2}
ccct2   c2    gnd   {cct_2}
cdiv2   b2    x2    {cdiv_2}
rdiv2   b2    x2    {r1_2}
rlow2   x2    bias  {r3_2}
cpad2   x2    gnd   {cpad_2}
rb2     x2    xi2   {rb_2}
cin2    xi2   gnd   {cin_2}
rin2    xi2   gnd   {1/gin_2}
epole2  pole2  gnd   xi2  gnd  1
rpole2  pole2  m2    1k
cpole2  m2     gnd   {tp_2/1k}
blead2  lead2  gnd   v={v(m2) + tz_2/tp_2*(v(xi2) - v(m2))}
elag2   lag2  gnd   lead2  gnd  1
rlag2   lag2  d2    1k
clag2   d2    gnd   {tau_2/1k}
bgm2    c2    gnd   i={gsign*gm_2*vx_2*tanh(v(d2)/vx_2)}
rgo2    c2    gnd   {1/go_2}
cco2    c2    gnd   {co_2}

.ends cdtwa_twin
