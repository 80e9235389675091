* ==============================================================================
* application.spice  --  external parts between the connectors and cdtwa
* ==============================================================================

* Every bench places these between its 50 ohm source and load and the IC's
* pins. Each low-frequency pin sits behind 0.5 nH and 0.1 ohm of bond wire;
* each board capacitor has its ESR and ESL (mounting and via included).

.subckt application rfin rfout sup gnd in out term back vcol

* input DC block, 220 pF broadband: the input sits at the bias return's level
* The mirror charges it through the dividers at start-up, so it is kept small.
cin     rfin  in1   220p
lin     in1   in2   30p
rin     in2   in    0.1

* output DC block, 10 nF broadband: out sits at the collector level
cout    out   out1  10n
lout    out1  out2  30p
rout    out2  rfout 0.1

* base line termination return: 220 pF, C0G 0402
* The mirror charges it through the dividers at start-up, so it is kept small.
lbt     term  bt1   0.5n
rbt     bt1   bt2   0.1
cbt     bt2   bt3   220p
lbt2    bt3   gnd   0.5n

* back termination return: 10 nF, X7R 0402
lbb     back  bb1   0.5n
rbb     bb1   bb2   0.1
cbb     bb2   bb3   10n
lbb2    bb3   gnd   0.5n

* collector choke from the board supply: 1 uH wire-wound, 0.5 ohm,
* self-resonant at 356 MHz (0.2 pF) with a 5 kohm loss at resonance
lbc     vcol  bc1   0.5n
lch     bc1   bc2   1u
rch     bc2   sup   0.5
cch     bc1   sup   0.2p
rchp    bc1   sup   5k

.ends application
