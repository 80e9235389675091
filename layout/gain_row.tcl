# ==============================================================================
# gain_row.tcl  --  Magic layout of the drawn core, gain_row
# ==============================================================================
# magic -dnull -noconsole -rcfile <kit magicrc> layout/gain_row.tcl <build dir>
# The build dir holds npn13G2_x<Nx>.gds from layout/npn_pcell.py; the script
# writes <build dir>/gain_row_magic.gds, which layout/extblock.py finishes.

set build [lindex $argv end]
set kit   $::env(PDK_ROOT)/ihp-sg13g2

# ------------------------------------------------------------------------------
# Current-sized paths
# ------------------------------------------------------------------------------
# Current: the DC current at ss_hot (mA), rounded up, from the capacitance-extracted
# row: `signoff sim studies/gain_row_rc.toml cells --corner ss_hot -D parasitics=c`
# gave each CE 6.55 mA, the reference 1.23 mA and the supply 27.8 mA.
# Limits: SG13G2 Process Specification section 2.15 (11 years at 105 C) divided by 3
# for 125 C and self-heating: Via1-Via4 0.4/3 mA a cut, TopVia1 1.4/3, TopVia2 10/3,
# Metal1 1/3 mA/um, Metal2-Metal5 2/3 mA/um, TopMetal1 15/3, TopMetal2 16/3.
# A via layer's figure is the least number of cuts in any one array of that path; a
# metal layer's figure is the least width (um) of the path's wiring on that layer.
# The drawing takes its arrays from these figures and stops if one is drawn smaller.
#   6.6 mA: Via1-4 ceil(6.6 / 0.1333) = 50 cuts, TopVia1 ceil(6.6 / 0.4667) = 15,
#           TopVia2 ceil(6.6 / 3.333) = 2; Metal2-5 6.6 / 0.6667 = 9.9 um,
#           TopMetal1 6.6 / 5 = 1.32 um (1.4 stated)
#   1.3 mA: Metal3 1.3 / 0.6667 = 1.95 um (2.0 stated)
#   28 mA:  TopMetal2 28 / 5.333 = 5.25 um (5.3 stated)
set sized {
    cb_collector {net c%d   scope cell  mA 6.6  via1 50 via2 50 via3 50 via4 50 topvia1 15 topmetal1 1.4}
    ce_collector {net mid%d scope cell  mA 6.6  via1 50 metal2 9.9}
    emitter      {net e%d   scope cell  mA 6.6  via2 50 metal3 9.9}
    ground       {net gnd   scope cell  mA 6.6  via2 50 via3 50 via4 50 topvia1 15 topvia2 2}
    mesh         {net gnd   scope row   mA 28   topmetal2 5.3}
    reference    {net iref  scope row   mA 1.3  metal3 2.0}
}
# cb_collector: CB collector bar up one stack to the c tap (TopMetal1, 1.7 um wide)
# ce_collector: CE collector bar through Via1 onto the Metal2 plate that is the CB's
#               emitter strap (14.8 x 9.95 um: the current crosses 14.8 um)
# emitter:      CE emitter strap through Via2 onto a Metal3 plate (9.96 um tall) that
#               meets R_E's upper head through its Via2 row
# ground:       R_E's lower head through Via2 to TopMetal2, every level an array; the
#               substrate-tap posts beside the cells, which carry the MIM returns and
#               the reference's emitter, are arrays of the same sizes or larger
# mesh:         the TopMetal2 ground mesh that carries the row's return to its pins
# reference:    the reference HBT's collector current from the iref pin (Metal3 bus);
#               its collector stack is 12 Via1 and 12 Via2 cuts (ceil(1.3 / 0.1333)
#               = 10), stated here only beside the drawing because the mirror's
#               gates on iref land on single cuts that carry no current

# ------------------------------------------------------------------------------
# Sizes (hw/gain_cell.sch, hw/bias_mirror.sch, hw/gain_row.spice), in um
# ------------------------------------------------------------------------------
# Each size below is the schematic's; a change there is one edit here.
# Tap pitch of both lines: four taps at 100 um (the lines' spirals are sized for it).
set pitch      100.0

# gain cell
set cdiv       14.08            ;# Cdiv (C1), square side
set cpad       3.1              ;# Cpad (C2)
set ccb        25.8             ;# Ccb (C3)
set ce_side    16.28            ;# C4 across R_E (Ce)
set r1_wl      {1.0 20.0}       ;# R1, b to x: w l (rsil)
set r1_gen     rsil
set r3_wl      {1.0 1.66}       ;# R3, vb to x
set re_wl      {24.89 0.5}      ;# R4 = R_E, e to gnd
set rgx_wl     {5.0 0.5}        ;# Rgx (R2)
set ce_nx      8
set cb_nx      4

# bias mirror
set ref_nx     1                ;# reference HBT (Q1)
set rmir_l     8.0              ;# R1 to R4, rppd 0.5 um wide
set r12_l      76.0             ;# R12, rhigh 1 um wide, drawn as r12_pieces
set r12_pieces 4
set r13_l      68.0             ;# R13, likewise
set r13_pieces 4
set r7_l       619.0            ;# R7, rppd 0.5 um wide
set r7_pieces  13
set r8_l       15.0             ;# R8 and R9
set r10_l      12.4
set r11_l      1.7
set c1_side    82.0             ;# above the kit's MIM area limit: drawn as strips
set c4_side    44.7
set c5_side    36.0
set m1_wl      {4 4 1}          ;# w l fingers, w of each finger
set m23_wl     {10 2 2}
set m4_wl      {17.5 4 1}
set m5_wl      {20 0.5 5}
set m6_wl      {20 0.5 5}
set m7_wl      {15 4 1}
set m8_wl      {10 0.5 10}       ;# follower, vcc to vb
set m9_wl      {20 0.5 10}       ;# clamp, iref to gnd
set m10_wl     {4 0.5 10}        ;# pull-down, vb to gnd
set r14_l      400.0            ;# R14, rppd 0.5 um wide, vg to gnd
set r14_pieces 8
set r15_l      10.0             ;# R15, czero to base

# return network of the row
set rs_wl      {2.0 2.04}       ;# xrs, vb to bias
set rz_wl      {40.0 0.5}       ;# xrz2, bias to damp
set cz_side    163.0            ;# xcz: strips of one MIM each, l = 163 um kept

# ------------------------------------------------------------------------------
# Kit geometry and layout rules that place the shapes (um)
# ------------------------------------------------------------------------------
# npn13G2 of Nx > 1 (the kit's KLayout PCell, layout/npn_pcell.py), about its origin
# (the first emitter's centre): emitters on a 1.85 pitch; emitter strap (Metal2)
# 0.925 past the outer emitters, y -0.785 to 0.77; collector bar (Metal1) y 1.02 to
# 1.46; base bar (Metal1) y -1.26 to -1.02, 0.975 past the outer emitters; pSD
# outline 3.35 past the outer emitters, y -3.33 to 3.78. npn13G2 of Nx = 1 (cell
# npn13G2 in sg13g2_pr.gds) has the same emitter and base, its collector bar at y
# 1.01 to 1.25.
set q_pitch  1.85
set q_ex     0.925              ;# emitter strap past the outer emitter centres
set q_ey     {-0.785 0.77}
set q_cy     {1.02 1.46}
set q_cy1    {1.01 1.25}        ;# Nx = 1
set q_by     {-1.26 -1.02}
set q_bx     0.975
set q_psd_x  3.35
set q_psd_y  {-3.33 3.78}
# Magic's rppd and rsil (sg13g2::rppd, ::rsil, bar 0): each head's Metal2 strip
# 0.055 to 0.425 um past the body's end (rsil 0.055 to 0.345), 0.07 inside the body's
# width; its Metal1 0.095 to 0.385 past the end (rsil 0.095 to 0.305); rppd's pSD
# 0.61 past the ends and 0.18 past the sides.
set rh_m2    {0.055 0.425}
set rh_m2s   {0.055 0.345}
set rh_m1    {0.095 0.385}
set rh_m1s   {0.095 0.305}
set rh_in    0.07
set r_psd    {0.61 0.18}
# Magic's cap_cmim: Metal5 bottom plate 0.6 past the MIM (MIM.c), TopMetal1 top
# plate 0.2 inside it.
set mim_m5   0.6
set mim_tm1  0.2
# SG13G2 Layout Rules
set mn_b     0.21               ;# Mn.b Metal2-5 space
set mn_e     0.24               ;# Mn.e space beside a line wider than 0.39 um
set mn_f     0.6                ;# Mn.f space beside a line wider than 10 um
set tm1_b    1.64               ;# TM1.b TopMetal1 space
set tm1_a    1.64               ;# TM1.a TopMetal1 width
set tm2_a    2.0                ;# TM2.a TopMetal2 width
set tm2_br   5.0                ;# TM2.bR space beside a line wider than 5 um over a run of more than 50 um
set tv1_d    0.42               ;# TV1.d TopMetal1 enclosure of TopVia1
# Via rectangles: Magic cuts a via rectangle into the kit's cuts on GDS output
# (ihp-sg13g2-cifout.tech, squares-grid): Via1-Via4 0.19 cuts 0.005 inside, 0.22
# apart (V1.b), 0.29 apart where the rectangle holds a 1.42 um square (the array
# rule); TopVia1 0.42 cuts 0.1 inside, 0.42 apart (TV1.a, TV1.b); TopVia2 0.9 cuts
# 0.5 inside, 1.06 apart (TV2.a, TV2.b, TV2.c).
array set cut_rule {
    1 {0.005 0.19 0.22 0.29} 2 {0.005 0.19 0.22 0.29} 3 {0.005 0.19 0.22 0.29}
    4 {0.005 0.19 0.22 0.29} 5 {0.1 0.42 0.42 0.42} 6 {0.5 0.9 1.06 1.06}
}

# ------------------------------------------------------------------------------
# Floor plan (y in um): b taps at the bottom edge, c taps at the top
# ------------------------------------------------------------------------------
# One cell's column, bottom to top: the b tap, Cdiv, the x stack from Cdiv's bottom
# plate to the CE's base bar, the CE, the CB on the CE's collector (the mid plate),
# the c stack and the c tap. Left of it R1 between dummies (fed on Metal1 at the base
# bar's end), Ccb with its cb stack and Rgx; right of it Cpad and R3 (between
# dummies) beside Cdiv, R_E with the emitter plate, the ground stack under R_E's
# lower head down to the bottom edge, and Ce above. Substrate-tap posts 45 um either
# side of the tap carry the MIMs' ground plates up to the TopMetal2 mesh. The RF
# nets' plates are the smallest that their figures or budgets allow: at ss_cold the
# least passband gain loses 0.034 dB per fF on c, 0.036 on x, 0.03 on b.
set y_cdiv     [expr {3.6 + $cdiv / 2.0}]             ;# b wire 1.8 clear below it (TM1.b, MIM.e)
set y_ce       22.1                                    ;# base bar just above the x stack
set y_cb       [expr {$y_ce + 10.2}]                   ;# mid plate 9.95 um tall between them
set y_re       [expr {$y_ce - 1.14}]                   ;# R_E's upper head under the emitter plate
set x_re       23.0                                    ;# R_E's pSD 0.55 clear of the CE's
set x_post     45.0                                    ;# posts at x_k -/+ 45
set y_top      63.5                                    ;# 1 um above the iref bus
set y_post     {1.0 48.5}                              ;# below the row buses
# row buses (Metal3) above the cells: bias is also strapped on Metal4; the vcas and
# iref pins at the left end, ioff's at the mirror (it has no bus)
set y_bias     52.5
set w_bias     5.0
set y_vcas     56.5
set y_base     59.0
set y_iref     61.5
set bus_w      1.6
set tm1_w      1.7              ;# b and c taps: TopMetal1 1.7 um (TM1.a 1.64)
# TopMetal2 mesh: band A over the CEs and CBs (clear of Cdiv and the c stack), band B
# over Ce, Ccb and the buses; straps over every post; each under 30 um wide. Both
# bands are wider than 5 um and run 84 um between the dummy columns' posts, so band B
# starts TM2.bR above band A.
set mesh_a     [list [expr {$y_ce - 4.2}] [expr {$y_ce + 10.4}]]
set mesh_b     [list [expr {[lindex $mesh_a 1] + $tm2_br}] 62.5]
set strap_w    6.0
set x_left     -104.0           ;# left gnd pin (TopMetal2)
set x_right    504.0            ;# right gnd pin

# ------------------------------------------------------------------------------
# Drawing procedures
# ------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# wire of width w from (x1,y1) to (x2,y2), horizontal then vertical
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    rect $layer [expr {$x2 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x2 + $h}] [expr {max($y1,$y2) + $h}]
}

# cuts along one side of a via rectangle (the squares-grid rule above)
proc cuts_along {level len large} {
    global cut_rule
    lassign $cut_rule($level) border size space space_large
    set s [expr {$large ? $space_large : $space}]
    return [expr {max(0, int(floor(($len - 2 * $border + $s) / ($size + $s) + 1e-9)))}]
}
proc cut_count {level w h} {
    set large [expr {$level <= 4 && $w >= 1.42 && $h >= 1.42}]
    return [expr {[cuts_along $level $w $large] * [cuts_along $level $h $large]}]
}

# metal levels: 6 = TopMetal1, 7 = TopMetal2
proc metal {level} { return metal$level }

# via array: one via rectangle between metal levels lo and lo + 1, both metals drawn
# around it (0.05 um, or TV1.d for TopMetal1 over TopVia1). need: the least cut count
# the sized table asks of it; the script stops if the rectangle holds fewer.
proc varray {lo x1 y1 x2 y2 {need 0} {what ""}} {
    set up [expr {$lo + 1}]
    set w [expr {abs($x2 - $x1)}]
    set h [expr {abs($y2 - $y1)}]
    set n [cut_count $lo $w $h]
    if {$n < 1 || $n < $need} {
        error "via$lo array $what: $n cuts in $w x $h um, $need needed"
    }
    set gl 0.05
    set gu [expr {$lo == 5 ? $::tv1_d - 0.1 + 0.03 : 0.05}]
    rect [metal $lo] [expr {min($x1,$x2) - $gl}] [expr {min($y1,$y2) - $gl}] [expr {max($x1,$x2) + $gl}] [expr {max($y1,$y2) + $gl}]
    rect [metal $up] [expr {min($x1,$x2) - $gu}] [expr {min($y1,$y2) - $gu}] [expr {max($x1,$x2) + $gu}] [expr {max($y1,$y2) + $gu}]
    rect via$lo $x1 $y1 $x2 $y2
    return $n
}

# via stack over one rectangle from metal lo to metal hi; need is a dict level ->
# cuts (a path's figures), or empty
proc stack {lo hi x1 y1 x2 y2 {need {}} {what ""}} {
    for {set level $lo} {$level < $hi} {incr level} {
        set n 0
        if {[dict exists $need $level]} { set n [dict get $need $level] }
        varray $level $x1 $y1 $x2 $y2 $n "$what level $level"
    }
}

# single cut a level (microampere paths), drawn as the smallest via rectangle of
# each level (0.3 um, TopVia1 1.0 um for TM1.a, TopVia2 1.9 um)
proc vstack {lo hi x y} {
    for {set level $lo} {$level < $hi} {incr level} {
        set h [expr {$level <= 4 ? 0.15 : $level == 5 ? 0.5 : 0.95}]
        varray $level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] 0 "mirror"
    }
}

# a path's cut figures from the sized table, as level -> cuts
proc need {path} {
    global sized
    set d {}
    foreach {key level} {via1 1 via2 2 via3 3 via4 4 topvia1 5 topvia2 6} {
        if {[dict exists [dict get $sized $path] $key]} {
            dict set d $level [dict get [dict get $sized $path] $key]
        }
    }
    return $d
}
proc need1 {path level} {
    set d [need $path]
    expr {[dict exists $d $level] ? [dict get $d $level] : 0}
}
# a path's width figure on a metal layer
proc width_of {path layer} {
    global sized
    dict get [dict get $sized $path] $layer
}

# top-cell port: a label on a drawn metal shape
proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}
# probe label (no port) at a point on a drawn metal shape
proc probe {net layer x y} {
    box $x $y $x $y
    label $net c $layer
}

# a kit device cell from a Magic generator, its origin at (x,y)
proc device {inst gen x y args} {
    global placed
    set cell [magic::gencell_makecell sg13g2::$gen {*}$args]
    load gain_row
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $inst
    set placed($inst) [list $cell $x $y]
}

# npn13G2 of nx emitters, origin (first emitter) at (x,y)
proc npn {inst nx x y} {
    global placed
    set cell [expr {$nx == 1 ? "npn13G2" : "npn13G2_x$nx"}]
    load gain_row
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $inst
    set placed($inst) [list $cell $x $y $nx]
}
# npn centred on xc: its origin
proc npn_origin {xc nx} { expr {$xc - $::q_pitch * ($nx - 1) / 2.0} }
# half the emitter strap's length
proc npn_half {nx} { expr {$::q_pitch * ($nx - 1) / 2.0 + $::q_ex} }

# resistor (rppd, rhigh or rsil) of width w and length l, vertical, centred at (x,y)
proc res {inst x y w l {gen rppd}} {
    device $inst $gen $x $y w $w l $l bar 0 guard 0
}
# a head's Metal2 strip, side +1 (upper) or -1 (lower): {x1 y1 x2 y2}
proc head_m2 {x y w l side {gen rppd}} {
    lassign [expr {$gen eq "rsil" ? $::rh_m2s : $::rh_m2}] a b
    set h [expr {$w / 2.0 - $::rh_in}]
    set y1 [expr {$y + $side * ($l / 2.0 + $a)}]
    set y2 [expr {$y + $side * ($l / 2.0 + $b)}]
    list [expr {$x - $h}] [expr {min($y1,$y2)}] [expr {$x + $h}] [expr {max($y1,$y2)}]
}
proc head_m1 {x y w l side {gen rppd}} {
    lassign [expr {$gen eq "rsil" ? $::rh_m1s : $::rh_m1}] a b
    set h [expr {$w / 2.0 - $::rh_in - 0.01}]
    set y1 [expr {$y + $side * ($l / 2.0 + $a)}]
    set y2 [expr {$y + $side * ($l / 2.0 + $b)}]
    list [expr {$x - $h}] [expr {min($y1,$y2)}] [expr {$x + $h}] [expr {max($y1,$y2)}]
}
# Via2 row along a wide resistor head (its Metal2 strip), 0.26 um tall: the head's
# cuts in one row; returns the rectangle of its Metal3
proc head_via2 {x y w l side need what} {
    lassign [head_m2 $x $y $w $l $side] x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    varray 2 [expr {$x1 + 0.1}] [expr {$yc - 0.13}] [expr {$x2 - 0.1}] [expr {$yc + 0.13}] $need $what
    # the row's Metal3, 0.05 past it: the plates start here (0.62 apart, M3.f 0.6)
    list [expr {$x1 + 0.05}] [expr {$yc - 0.18}] [expr {$x2 - 0.05}] [expr {$yc + 0.18}]
}

# Wide resistor head carried out to Metal3: Metal1 and Metal2 over the head's strips
# and depth um beyond them (side +1 up, -1 down), Via1 and Via2 arrays over that, so
# that the head's current leaves it along its whole width (the extraction ties the
# device's terminal to one point of the head: a tall plate keeps the current's
# sideways path short in squares); returns the rectangle of its Metal3
proc head_plate {x y w l side need what {depth 2.4}} {
    lassign [head_m1 $x $y $w $l $side] x1 y1 x2 y2
    set yin  [expr {$side > 0 ? $y1 : $y2}]
    set yout [expr {$side > 0 ? $y2 + $depth : $y1 - $depth}]
    set a [expr {$x1 + 0.05}]
    set b [expr {$x2 - 0.05}]
    set v1 [expr {$yin + $side * 0.05}]
    set v2 [expr {$yout - $side * 0.05}]
    # the generator's own Via1 row lies 0.395 to 0.585 past the body's end: this
    # array starts V1.b (0.22) beyond it
    set v1a [expr {$y + $side * ($l / 2.0 + 0.585 + 0.22)}]
    rect metal1 $x1 $yin $x2 $yout
    # the arrays in six pieces along the head: the extraction lumps an array at its
    # centre, and the device's terminal sits at one end of the head
    set n 6
    set pw [expr {($b - $a - ($n - 1) * 0.3) / $n}]
    for {set i 0} {$i < $n} {incr i} {
        set pa [expr {$a + $i * ($pw + 0.3)}]
        varray 1 $pa $v1a [expr {$pa + $pw}] $v2 0 "$what Via1"
        varray 2 $pa $v1 [expr {$pa + $pw}] $v2 $need "$what Via2"
    }
    rect metal2 [expr {$a - 0.05}] [expr {min($v1,$v2) - 0.05}] [expr {$b + 0.05}] [expr {max($v1,$v2) + 0.05}]
    rect metal3 [expr {$a - 0.05}] [expr {min($v1,$v2) - 0.05}] [expr {$b + 0.05}] [expr {max($v1,$v2) + 0.05}]
    list [expr {$a - 0.05}] [expr {min($v1,$v2) - 0.05}] [expr {$b + 0.05}] [expr {max($v1,$v2) + 0.05}]
}

# MIM capacitor centred at (x,y): top plate on TopMetal1, bottom plate on Metal5.
# The generator stops at 30 um a side, the kit's rule at 5625 um2 of area.
proc mim {inst x y w l} {
    device $inst cap_cmim $x $y w $w l $l lmax 200 wmax 200
}
proc mim_parts {side} {
    expr {int(ceil($side * $side / 5600.0))}
}

# substrate tap: pSD diffusion, contacts and Metal1 over a rectangle
proc ptap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
drc off
gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
foreach nx [lsort -unique [list $ce_nx $cb_nx]] {
    gds read $build/npn13G2_x$nx.gds
}
cellname create gain_row
load gain_row

# ------------------------------------------------------------------------------
# Ground post beside a cell: substrate tap (pSD) under a stack from Metal1 to
# TopMetal2, 2.2 um wide; the MIMs' ground plates join it on Metal5, the reference's
# emitter on Metal2. Its arrays: Via2-4 4 x 134 cuts, TopVia1 2 x 77, TopVia2 1 x 33
# (ground: 50, 15, 2). skip: y ranges without diffusion (beside an npn's pSD).
# ------------------------------------------------------------------------------
proc post {x y1 y2 {skip {}}} {
    global strap_w
    set h 1.1
    stack 1 7 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2 [need ground] "post at $x"
    set y $y1
    foreach {s1 s2} [concat $skip [list $y2 $y2]] {
        if {$s1 > $y + 1} { ptap [expr {$x - $h - 0.05}] $y [expr {$x + $h + 0.05}] $s1 }
        set y $s2
    }
    rect metal7 [expr {$x - $strap_w / 2}] [expr {$y1 - 0.5}] [expr {$x + $strap_w / 2}] [expr {$y2 + 0.5}]
}

# ------------------------------------------------------------------------------
# One gain cell, its tap at x = xc (dummy: the CE and CB alone, on gnd)
# ------------------------------------------------------------------------------
proc gain_cell {k xc {dummy 0}} {
    global cdiv cpad ccb ce_side r1_wl r1_gen r3_wl re_wl rgx_wl ce_nx cb_nx tm1_w
    global y_cdiv y_ce y_cb y_re x_re x_post y_top y_bias y_vcas mesh_b
    global q_ey q_cy q_by q_bx q_psd_y mim_m5 mim_tm1 tm1_b mn_f mn_e

    set hce [npn_half $ce_nx]                 ;# 7.4: CE emitter strap half length
    set hcb [npn_half $cb_nx]                 ;# 3.7
    npn ce$k $ce_nx [npn_origin $xc $ce_nx] $y_ce
    npn cb$k $cb_nx [npn_origin $xc $cb_nx] $y_cb
    set post_skip [list [expr {$y_ce + [lindex $q_psd_y 0] - 1.2}] [expr {$y_ce + [lindex $q_psd_y 1] + 1.2}]]
    post [expr {$xc - $x_post}] {*}$::y_post $post_skip
    post [expr {$xc + $x_post}] {*}$::y_post $post_skip

    if {$dummy} {
        # every terminal on Metal1 over the device, then to the right post's Metal1
        foreach {y nx} [list $y_ce $ce_nx $y_cb $cb_nx] {
            set h [expr {[npn_half $nx] + $q_bx - 0.925}]
            rect metal1 [expr {$xc - $h}] [expr {$y + [lindex $q_by 0]}] [expr {$xc + $h}] [expr {$y + [lindex $q_cy 1]}]
            rect metal1 [expr {$xc + $h - 0.5}] [expr {$y - 0.3}] [expr {$xc + $x_post}] [expr {$y + 0.3}]
        }
        return
    }

    # --- Cdiv under the CE: b on its top plate (TopMetal1), x on its bottom plate
    mim cdiv$k $xc $y_cdiv $cdiv $cdiv
    set cd_top [expr {$y_cdiv + $cdiv / 2.0}]
    set cd_m5  [expr {$cdiv / 2.0 + $mim_m5}]
    # b tap: TopMetal1 from the bottom edge onto Cdiv's top plate
    pin b$k metal6 [expr {$xc - $tm1_w / 2}] 0 [expr {$xc + $tm1_w / 2}] $y_cdiv

    # --- x stack: Cdiv's bottom plate (Metal5) extended above the MIM, down to a
    # Metal1 pad under the middle of the CE's base bar. 4 x 9 cuts a level: 4 x 9 /
    # 36 = 1.0 ohm in series with Cdiv (budget 1 ohm), as compact as that allows
    # (x's capacitance is mostly the plates' edges).
    set y_bb [expr {$y_ce + [lindex $q_by 1]}]        ;# top of the base bar
    set xs1 [expr {$cd_top + 0.9}]                   ;# 0.9 clear of the MIM
    set xs2 [expr {$xs1 + 1.9}]
    rect metal5 [expr {$xc - 2.15}] [expr {$cd_top}] [expr {$xc + 2.15}] [expr {$xs2 + 0.05}]
    stack 1 5 [expr {$xc - 2.05}] $xs1 [expr {$xc + 2.05}] $xs2 {} "x stack"
    rect metal1 [expr {$xc - 2.1}] [expr {$xs1 - 0.05}] [expr {$xc + 2.1}] $y_bb
    probe x$k metal1 $xc [expr {$xs1 + 0.2}]

    # --- CE emitter: Via2 over its strap onto the emitter plate (Metal3)
    set ey1 [expr {$y_ce + [lindex $q_ey 0]}]
    set ey2 [expr {$y_ce + [lindex $q_ey 1]}]
    rect metal2 [expr {$xc - $hce}] $ey1 [expr {$xc + $hce}] $ey2
    varray 2 [expr {$xc - $hce + 0.1}] [expr {$ey1 + 0.1}] [expr {$xc + $hce - 0.1}] [expr {$ey2 - 0.1}] \
        [need1 emitter 2] "CE emitter"

    # ground stack's left edge: TM1.b clear of Cpad's top plate (Cpad, below)
    set gx1 [expr {$xc + ($cdiv / 2.0 - $mim_tm1) + $tm1_b + 0.35 + 0.05 + 1.6 + 0.1 + $mn_e + 0.2 + $mim_m5 + $cpad - $mim_tm1 + $tm1_b + 0.35 + 0.05}]
    # --- R_E right of the CE: upper head e, lower head gnd
    lassign $re_wl w l
    set xr [expr {$xc + $x_re}]
    res re$k $xr $y_re $w $l
    # each head's plate 6 um deep: Via1 11 x 51, Via2 12 x 51 cuts
    set up [head_plate $xr $y_re $w $l 1 [need1 emitter 2] "R_E e head" 6.0]
    set lo [head_plate $xr $y_re $w $l -1 [need1 ground 2] "R_E gnd head" 6.0]
    # emitter plate: from the upper head's plate 9.96 um up (metal3 figure 9.9), from
    # the CE's left end to R_E's right end
    set pe1 [lindex $up 1]
    set pe2 [expr {$pe1 + 9.96}]
    if {$pe2 - $pe1 < [width_of emitter metal3]} { error "emitter plate too narrow" }
    rect metal3 [expr {$xc - $hce}] $pe1 [lindex $up 2] $pe2
    probe e$k metal3 $xc [expr {$ey1 + 0.7}]
    # ground stack under the lower head, Metal3 to TopMetal2, down to 3 um above the
    # bottom edge (nothing else lies under R_E but Cpad and R3, left of gx1): Via3/4
    # about 35 x 38 cuts, TopVia1 20 x 22, TopVia2 8 x 9, each level under 0.02 ohm;
    # with the head's plate (Via1 11 x 51, Via2 12 x 51) and its 73 contacts (0.2
    # ohm) about 0.3 ohm from R_E's foot to the mesh (budget 0.3 ohm with Ce's
    # return). The resistance extraction finds 0.85 ohm (0.35 in cell 2): it ties
    # the resistor's terminal to one end of its head (doc/failures.md 15.3).
    set gy2 [lindex $lo 3]
    set gy1 3.0
    rect metal3 [expr {$gx1 - 0.05}] $gy1 [lindex $lo 2] $gy2
    stack 3 7 $gx1 [expr {$gy1 + 0.05}] [expr {[lindex $lo 2] - 0.05}] [expr {$gy2 - 0.05}] \
        [need ground] "R_E ground"
    # TopMetal2 over it, joined to mesh band A and to the right post's strap; the
    # stack's Metal3 to TopMetal1 joined to the right post's
    rect metal7 [expr {$gx1 - 0.5}] [expr {$gy1 - 0.5}] [expr {$xc + $x_post}] [expr {[lindex $::mesh_a 0] + 1}]
    foreach m {metal3 metal4 metal5 metal6} {
        rect $m [lindex $lo 2] $gy1 [expr {$xc + $x_post}] [expr {$gy2 - 3.0}]
    }

    # --- e stack: Metal4 and Metal5 over the emitter plate's R_E part (Via3/4
    # arrays), TopVia1 up to Ce's top plate
    # (TopMetal1; Via3/4 15 x 87 cuts, TopVia1 8 x 26: Ce's series 0.02 ohm)
    set es1 [expr {$pe1 + 1.8}]
    set es2 [expr {$pe2 - 1.16}]
    stack 3 5 [expr {$xr - 12.2}] [expr {$pe1 + 0.1}] [expr {[lindex $up 2] - 0.1}] $es2 {} "e plate"
    stack 5 6 [expr {$xr - 11.0}] $es1 [expr {$xr + 11.0}] $es2 {} "e stack"
    set ce_y1 [expr {$es2 + 0.05 + $mn_f + $mim_m5}]   ;# Ce's Metal5 clear of the e stack's
    set y_cem [expr {$ce_y1 + $ce_side / 2.0}]
    mim cem$k $xr $y_cem $ce_side $ce_side
    set htp [expr {$ce_side / 2.0 - $mim_tm1}]
    rect metal6 [expr {$xr - $htp}] [expr {$es2 - 0.5}] [expr {$xr + $htp}] [expr {$ce_y1 + 1.0}]
    # Ce's bottom plate to the right post on Metal5, and up beside the MIM (TM1.b
    # from its top plate) through TopVia1 (12 x 17 cuts) and TopVia2 (5 x 5) into
    # mesh band B
    rect metal5 [expr {$xr + $ce_side / 2.0}] [expr {$ce_y1 - 0.4}] [expr {$xc + $x_post}] [expr {$ce_y1 + $ce_side + 0.4}]
    set tx1 [expr {$xr + $ce_side / 2.0 - $mim_tm1 + $tm1_b + 0.35 + 0.02}]
    set tx2 [expr {$xc + $x_post - 1.1 - 0.3}]
    set ty1 [expr {$ce_y1 + 1.5}]
    set ty2 [expr {$ce_y1 + $ce_side + 0.25}]
    varray 5 $tx1 $ty1 $tx2 $ty2 [need1 ground 5] "Ce ground"
    varray 6 $tx1 [expr {max($ty1, [lindex $::mesh_b 0])}] $tx2 $ty2 [need1 ground 6] "Ce ground"

    # --- CE collector to the CB's emitter: Via1 over the collector bar's Metal1
    # plate (4 x 31 cuts), the mid plate (Metal2, 14.8 x 9.95) up to the CB's strap
    set cy1 [expr {$y_ce + [lindex $q_cy 0]}]
    rect metal1 [expr {$xc - $hce}] $cy1 [expr {$xc + $hce}] [expr {$cy1 + 2.18}]
    varray 1 [expr {$xc - $hce + 0.1}] [expr {$cy1 + 0.1}] [expr {$xc + $hce - 0.1}] [expr {$cy1 + 2.08}] \
        [need1 ce_collector 1] "CE collector"
    set mid2 [expr {$y_cb + [lindex $q_ey 1]}]
    set mid1 [expr {$mid2 - 9.95}]
    if {$mid2 - $mid1 < [width_of ce_collector metal2]} { error "mid plate too short" }
    rect metal2 [expr {$xc - $hce}] $mid1 [expr {$xc + $hce}] $mid2
    probe mid$k metal2 $xc [expr {$mid1 + 3.0}]

    # --- CB collector up to the c tap: Metal1 plate over the bar, one stack to
    # TopMetal1 (Via1-4 6 x 9, TopVia1 3 x 5: the least that the figures allow, on the
    # shortest edge, for c's capacitance; 0.6 above the mid plate), the tap 1.7 um
    # wide (topmetal1 1.4)
    set bx1 [expr {$y_cb + [lindex $q_cy 0]}]
    rect metal1 [expr {$xc - 2.3}] $bx1 [expr {$xc + 2.3}] [expr {$bx1 + 3.25}]
    stack 1 6 [expr {$xc - 2.2}] [expr {$bx1 + 0.6}] [expr {$xc + 2.2}] [expr {$bx1 + 3.2}] \
        [need cb_collector] "c stack"
    pin c$k metal6 [expr {$xc - $tm1_w / 2}] [expr {$bx1 + 2.0}] [expr {$xc + $tm1_w / 2}] $y_top

    # --- cb: Metal1 plate under the CB's base bar along its length, left to the cb
    # stack (Via1-4 11 x 10, TopVia1 6 x 5: 0.4 ohm in series with Ccb); Rgx above
    set yb1 [expr {$y_cb + [lindex $q_by 0]}]
    set yb2 [expr {$y_cb + [lindex $q_by 1]}]
    set cbx1 [expr {$xc - 13.0}]
    set cbx2 [expr {$xc - $hce - $mn_f - 0.25}]
    set cby1 [expr {$yb2 - 5.1}]
    rect metal1 [expr {$cbx1 - 0.1}] [expr {$cby1 - 0.1}] [expr {$xc + $hcb}] $yb2
    stack 1 6 $cbx1 $cby1 $cbx2 [expr {$yb2 - 0.08}] {} "cb stack"
    # Ccb left of it: top plate meets the stack's TopMetal1, bottom plate the left post
    set ccr [expr {$cbx1 - 0.35 - $tm1_b - 0.1 + $mim_tm1}]   ;# Ccb's right edge
    set ccr [expr {min($ccr, $cbx1 - 0.05 - $mn_f - $mim_m5)}]
    set ccx [expr {$ccr - $ccb / 2.0}]
    set ccy [expr {$cby1 + 1.0 + $ccb / 2.0}]
    mim ccb$k $ccx $ccy $ccb $ccb
    rect metal6 [expr {$ccr - $mim_tm1 - 0.5}] [expr {$cby1 + 1.2}] [expr {$cbx1 + 0.2}] [expr {$yb2 - 0.3}]
    rect metal5 [expr {$xc - $x_post - 1.0}] [expr {$ccy - $ccb / 2.0}] [expr {$ccx - $ccb / 2.0}] [expr {$ccy + $ccb / 2.0}]
    lassign $rgx_wl w l
    set xg [expr {($cbx1 + $cbx2) / 2.0}]
    set yg [expr {$yb2 + 1.35}]
    res rgx$k $xg $yg $w $l
    lassign [head_m1 $xg $yg $w $l -1] a1 b1 a2 b2
    rect metal1 $a1 [expr {$yb2 - 0.1}] $a2 $b2
    lassign [head_m2 $xg $yg $w $l 1] a1 b1 a2 b2
    wire metal2 0.6 $xg [expr {($b1 + $b2) / 2}] $xg $y_vcas
    varray 2 [expr {$xg - 0.15}] [expr {$y_vcas - 0.5}] [expr {$xg + 0.15}] [expr {$y_vcas + 0.5}] 0 vcas

    # --- Cpad right of Cdiv: x from Cdiv's bottom plate up through TopVia1 (2 x 2
    # cuts, 0.55 ohm beside Cpad's 350 ohm at 30 GHz), its pad as tall as Cpad's top
    # plate, 1.64 clear of Cdiv's top plate; Cpad's bottom plate joins the ground
    # stack under R_E on Metal5
    set vx1 [expr {$xc + ($cdiv / 2.0 - $mim_tm1) + $tm1_b + 0.35 + 0.05}]
    set vx2 [expr {$vx1 + 1.6}]
    set vy1 [expr {$y_cdiv - 1.0}]
    set vy2 [expr {$y_cdiv + 1.0}]
    rect metal5 [expr {$xc + $cd_m5 - 0.1}] [expr {$vy1 - 0.3}] [expr {$vx2 + 0.1}] [expr {$vy2 + 0.3}]
    varray 5 $vx1 $vy1 $vx2 $vy2 0 "Cpad x"
    set xpad [expr {$vx2 + 0.1 + $mn_e + 0.2 + $mim_m5 + $cpad / 2.0}]
    mim cpad$k $xpad $y_cdiv $cpad $cpad
    rect metal6 $vx2 [expr {$vy1 - 0.35}] $xpad [expr {$vy2 + 0.35}]
    set gx1 [expr {$xpad + $cpad / 2.0 - $mim_tm1 + $tm1_b + 0.35 + 0.05}]   ;# ground stack's left edge
    rect metal5 $xpad [expr {$y_cdiv - 2.0}] [expr {$gx1 + 0.5}] [expr {$y_cdiv + 2.0}]

    # --- R1 (rsil) between two dummies; b from its lower head up a stack to
    # TopMetal1 and along to the b tap (Via2-4 3 x 4, TopVia1 2 x 2: 2.8 ohm beside
    # R1's 149 ohm, small for b's capacitance)
    lassign $r1_wl w l
    set xr1 [expr {$xc - 14.0}]                  ;# its dummy's EXTBlock 0.5 clear of the CE's pSD
    set yr1 [expr {3.2 + $l / 2.0}]
    res r1_$k $xr1 $yr1 $w $l $r1_gen
    res r1d1_$k [expr {$xr1 - 3.0}] $yr1 $w $l $r1_gen
    res r1d2_$k [expr {$xr1 + 3.0}] $yr1 $w $l $r1_gen
    lassign [head_m2 $xr1 $yr1 $w $l -1 rsil] a1 b1 a2 b2
    rect metal2 [expr {$xr1 - 1.1}] 0.35 [expr {$xr1 + 1.1}] $b2
    stack 2 6 [expr {$xr1 - 1.0}] 0.75 [expr {$xr1 + 1.0}] 2.25 {} "b stack"
    rect metal6 [expr {$xr1 - 1.35}] 0.1 [expr {$xc + $tm1_w / 2}] 1.8
    # x: Metal1 from the upper head down over R1's body to the CE's base bar, joined
    # at its left end (shorter, and less edge, than a Metal2 wire to the x stack)
    lassign [head_m1 $xr1 $yr1 $w $l 1 rsil] a1 b1 a2 b2
    set ybar [expr {$y_ce + ([lindex $q_by 0] + [lindex $q_by 1]) / 2.0}]
    rect metal1 [expr {$xr1 - 0.15}] [expr {$y_ce + [lindex $q_by 0]}] [expr {$xr1 + 0.15}] $b2
    rect metal1 [expr {$xr1 - 0.15}] [expr {$y_ce + [lindex $q_by 0]}] [expr {$xc - $hce}] [expr {$y_ce + [lindex $q_by 1]}]
    # dummies' heads on substrate-tap bars below and above the group, each bar on
    # Metal1 to the left post
    foreach side {-1 1} {
        set yt [expr {$side < 0 ? 1.25 : $yr1 + $l / 2.0 + 1.45}]   ;# EXTB.c 0.31 to rsil's EXTBlock
        ptap [expr {$xr1 - 4.0}] [expr {$yt - 0.45}] [expr {$xr1 + 4.0}] [expr {$yt + 0.45}]
        rect metal1 [expr {$xc - $x_post}] [expr {$yt - 0.25}] [expr {$xr1 - 3.9}] [expr {$yt + 0.25}]
        foreach xd [list [expr {$xr1 - 3.0}] [expr {$xr1 + 3.0}]] {
            lassign [head_m1 $xd $yr1 $w $l $side rsil] a1 b1 a2 b2
            rect metal1 [expr {$xd - 0.3}] $yt [expr {$xd + 0.3}] [expr {$side < 0 ? $b2 : $b1}]
        }
    }

    # --- R3 (rppd) between two dummies, under the x pad right of Cdiv: upper head x
    # up a stack into the x pad's Metal5; lower head bias along Metal3 to a Metal4
    # riser to the bias bus, left of the emitter plate's Metal4
    lassign $r3_wl w l
    set xr3 [expr {$xc + 9.8}]
    set yr3 5.6
    res r3_$k $xr3 $yr3 $w $l
    res r3d1_$k [expr {$xr3 - 1.8}] $yr3 $w $l
    res r3d2_$k [expr {$xr3 + 1.8}] $yr3 $w $l
    lassign [head_m2 $xr3 $yr3 $w $l 1] a1 b1 a2 b2
    set yh [expr {($b1 + $b2) / 2.0}]
    stack 2 5 [expr {$xr3 - 0.3}] [expr {$yh - 0.1}] [expr {$xr3 + 0.3}] [expr {$yh + 0.1}] {} "R3 x"
    rect metal5 [expr {$xr3 - 0.4}] [expr {$yh - 0.2}] [expr {$xr3 + 0.4}] [expr {$vy1 - 0.1}]
    lassign [head_m2 $xr3 $yr3 $w $l -1] a1 b1 a2 b2
    set yh [expr {($b1 + $b2) / 2.0}]
    varray 2 [expr {$xr3 - 0.3}] [expr {$yh - 0.1}] [expr {$xr3 + 0.3}] [expr {$yh + 0.1}] 0 "R3 bias"
    # the riser goes up under Cpad's ground plate and steps left above the x pad,
    # clear of x's Metal5 (M4.f 0.6 from the emitter plate's Metal4)
    set xbias [expr {$xr3 + 2.2}]
    set xup [expr {$xr3 - 0.0}]
    set ystep [expr {$vy2 + 1.9}]
    wire metal3 0.4 $xr3 $yh $xbias $yh
    vstack 3 4 $xbias $yh
    wire metal4 0.6 $xbias $yh $xbias $ystep
    wire metal4 0.6 $xbias $ystep $xup $y_bias
    foreach side {-1 1} {
        set yt [expr {$side < 0 ? $yr3 - $l / 2.0 - 1.9 : $yr3 + $l / 2.0 + 1.9}]
        ptap [expr {$xr3 - 2.6}] [expr {$yt - 0.45}] [expr {$xr3 + 2.6}] [expr {$yt + 0.45}]
        rect metal1 [expr {$xr3 + 2.5}] [expr {$yt - 0.25}] [expr {$xc + $x_post}] [expr {$yt + 0.25}]
        foreach xd [list [expr {$xr3 - 1.8}] [expr {$xr3 + 1.8}]] {
            lassign [head_m1 $xd $yr3 $w $l $side] a1 b1 a2 b2
            rect metal1 [expr {$xd - 0.3}] $yt [expr {$xd + 0.3}] [expr {$side < 0 ? $b2 : $b1}]
        }
    }
}

# ------------------------------------------------------------------------------
# The row: dummy cells at both ends at the cell pitch, four cells
# ------------------------------------------------------------------------------
gain_cell 0 [expr {-0.5 * $pitch}] 1
for {set k 1} {$k <= 4} {incr k} {
    gain_cell $k [expr {($k - 0.5) * $pitch}]
}
gain_cell 5 [expr {4.5 * $pitch}] 1

# ------------------------------------------------------------------------------
# Reference HBT at the row's centre (x = 2 pitch), dummy units in the other gaps
# ------------------------------------------------------------------------------
# Every gap holds one npn13G2 of Nx = 1 at the CEs' height, so that every cell sees
# the same neighbours. The reference's emitter joins the post on its left on a
# Metal2 plate (Kelvin: its 1.23 mA alone, about 0.06 ohm, 0.07 mV); its collector
# rises on Metal2 (Via1 3 x 4 = 12 cuts for 1.3 mA) to the iref bus, its base on
# Metal2 to the base bus.
proc gap_unit {inst x real} {
    global y_ce q_ey q_cy1 q_by q_ex x_post y_iref y_base
    npn $inst 1 $x $y_ce
    set post_r [expr {$x - ($::pitch / 2.0 - $x_post) + 1.15}]
    if {!$real} {
        rect metal1 [expr {$x - $q_ex - 0.05}] [expr {$y_ce + [lindex $q_by 0]}] [expr {$x + $q_ex + 0.05}] [expr {$y_ce + [lindex $q_cy1 1]}]
        rect metal1 $post_r [expr {$y_ce - 0.3}] $x [expr {$y_ce + 0.3}]
        return
    }
    # emitter: strap, then a plate to the post's Metal2
    rect metal2 $post_r [expr {$y_ce + [lindex $q_ey 0]}] [expr {$x + $q_ex}] [expr {$y_ce + [lindex $q_ey 1]}]
    rect metal2 $post_r [expr {$y_ce - 4.0}] [expr {$x - 1.0 - $::mn_e - 0.05}] [expr {$y_ce + 4.0}]
    # collector: Metal1 plate above the bar, 12 Via1 cuts, Metal2 up to the iref bus
    set c1 [expr {$y_ce + [lindex $q_cy1 0]}]
    rect metal1 [expr {$x - $q_ex}] $c1 [expr {$x + $q_ex}] [expr {$c1 + 1.95}]
    varray 1 [expr {$x - $q_ex + 0.1}] [expr {$c1 + 0.3}] [expr {$x + $q_ex - 0.1}] [expr {$c1 + 1.85}] 10 "reference collector"
    rect metal2 [expr {$x - 1.0}] [expr {$c1 + 0.25}] [expr {$x + 1.0}] [expr {$y_iref + 1.0}]
    varray 2 [expr {$x - 0.9}] [expr {$y_iref - 0.9}] [expr {$x + 0.9}] [expr {$y_iref + 0.9}] 10 "iref bus"
    # base: Metal1 plate under the bar, right to a Via1 array, Metal2 up to the base bus
    set b2 [expr {$y_ce + [lindex $q_by 1]}]
    set xb [expr {$x + 2.4}]
    rect metal1 [expr {$x - $q_ex}] [expr {$b2 - 1.6}] [expr {$xb + 0.4}] $b2
    varray 1 [expr {$xb - 0.3}] [expr {$b2 - 1.5}] [expr {$xb + 0.3}] [expr {$b2 - 0.5}] 0 "reference base"
    rect metal2 [expr {$xb - 0.35}] [expr {$b2 - 1.55}] [expr {$xb + 0.35}] [expr {$y_base + 0.5}]
    varray 2 [expr {$xb - 0.3}] [expr {$y_base - 0.5}] [expr {$xb + 0.3}] [expr {$y_base + 0.5}] 0 "base bus"
}
for {set g 0} {$g <= 4} {incr g} {
    gap_unit [expr {$g == 2 ? "qref" : "qgap$g"}] [expr {$g * $pitch}] [expr {$g == 2}]
}

# ------------------------------------------------------------------------------
# TopMetal2 ground mesh and the gnd pins at both ends
# ------------------------------------------------------------------------------
# Band A (14.6 um, 10.2 um at each cell's column) runs the row's length; band B
# (25.0 um, TM2.bR above band A) lies between the c taps and meets band A through the
# posts' straps: about 0.011 x (17 / 10 + 83 / 39.6) = 40 mohm a cell pitch. Neither band
# lies over a b tap, Cdiv or a c tap (a bridge of 6.5 um over each c tap lowered
# this to 30 mohm but cost 0.02 dB of the least passband gain at ss_cold).
foreach band [list $mesh_a $mesh_b] {
    lassign $band y1 y2
    if {$y2 - $y1 < [width_of mesh topmetal2]} { error "mesh band under its width" }
    rect metal7 $x_left $y1 $x_right $y2
}
# windows for x's and c's capacitance: band A leaves Cdiv's bottom plate and the x
# stack and stays 2.3 um below the c stack (10.2 um of band left at each column),
# band B leaves the c tap 5 um either side
for {set k 1} {$k <= 4} {incr k} {
    set xc [expr {($k - 0.5) * $pitch}]
    box [expr {$xc - 8.5}] [lindex $mesh_a 0] [expr {$xc + 8.5}] [expr {$y_ce - 1.0}]
    erase metal7
    box [expr {$xc - 8.0}] [expr {[lindex $mesh_a 1] - 1.2}] [expr {$xc + 8.0}] [lindex $mesh_a 1]
    erase metal7
    box [expr {$xc - 6.0}] [lindex $mesh_b 0] [expr {$xc + 6.0}] [lindex $mesh_b 1]
    erase metal7
}
pin gnd metal7 $x_left [lindex $mesh_a 0] [expr {$x_left + $strap_w}] [lindex $mesh_b 1]
pin gnd metal7 [expr {$x_right - $strap_w}] [lindex $mesh_a 0] $x_right [lindex $mesh_b 1]

# ------------------------------------------------------------------------------
# Row buses (Metal3; bias also on Metal4) from the left pins to the mirror
# ------------------------------------------------------------------------------
set mx      [expr {$x_right + 16}]
set x_start [expr {$x_left + 1.0}]
set x_bus_end [expr {$mx - 8}]
rect metal3 $x_start [expr {$y_bias - $w_bias / 2}] $x_bus_end [expr {$y_bias + $w_bias / 2}]
rect metal4 $x_start [expr {$y_bias - $w_bias / 2}] [expr {$x_right - 2}] [expr {$y_bias + $w_bias / 2}]
for {set k 0} {$k <= 5} {incr k} {
    set xc [expr {($k - 0.5) * $pitch}]
    # the Metal4 strap leaves each c tap (Metal3 alone under it)
    if {$k >= 1 && $k <= 4} {
        box [expr {$xc - 3.0}] [expr {$y_bias - $w_bias / 2}] [expr {$xc + 3.0}] [expr {$y_bias + $w_bias / 2}]
        erase metal4
    }
    foreach x [list [expr {$xc - 26.5}] [expr {$xc + 23.5}]] {
        varray 3 $x [expr {$y_bias - $w_bias / 2 + 0.2}] [expr {$x + 3.0}] [expr {$y_bias + $w_bias / 2 - 0.2}] 0 "bias strap"
    }
}
probe bias metal3 [expr {$x_start + 30}] $y_bias
rect metal3 $x_start [expr {$y_vcas - $bus_w / 2}] [expr {4.0 * $pitch}] [expr {$y_vcas + $bus_w / 2}]
set w_iref [width_of reference metal3]
foreach {net y w} [list base $y_base $bus_w iref $y_iref $w_iref] {
    set x_from [expr {$net eq "base" ? 2 * $pitch : $x_start}]
    rect metal3 $x_from [expr {$y - $w / 2}] $x_bus_end [expr {$y + $w / 2}]
}
foreach {net y w} [list vcas $y_vcas $bus_w iref $y_iref $w_iref] {
    pin $net metal3 $x_start [expr {$y - $w / 2}] [expr {$x_start + 2}] [expr {$y + $w / 2}]
}

# ------------------------------------------------------------------------------
# Return network, left of the row (hw/gain_row.spice)
# ------------------------------------------------------------------------------
# xrz2 (bias to damp) above the left dummy cell; xcz left of the ground pin, its
# strips' top plates (damp) joined on TopMetal1 below, their bottom plates on Metal5
# above and up a stack into the pin's TopMetal2. Series with the 40 pF: xrz2's heads
# (two Via2 rows of 96 cuts, 0.1 ohm), Via3/4 and TopVia1 arrays (0.05), 40 um of
# TopMetal1 5 um wide (0.15), the strips' joining bar (0.1): about 0.4 ohm.
lassign $rz_wl w l
set x_rz  [expr {-0.5 * $pitch}]
set y_rz2 43.0
res rz2 $x_rz $y_rz2 $w $l
set up [head_via2 $x_rz $y_rz2 $w $l 1 0 "xrz2 bias"]
set dn [head_via2 $x_rz $y_rz2 $w $l -1 0 "xrz2 damp"]
rect metal3 [lindex $up 0] [lindex $up 1] [lindex $up 2] [expr {$y_bias - $w_bias / 2 + 0.5}]
set yd2 [lindex $dn 3]
set yd1 [expr {$yd2 - 4.0}]
rect metal3 [lindex $dn 0] $yd1 [lindex $dn 2] $yd2
stack 3 6 [expr {[lindex $dn 0] + 0.1}] [expr {$yd1 + 0.1}] [expr {[lindex $dn 2] - 0.1}] [expr {$yd2 - 0.5}] {} "damp"

set cz_parts [mim_parts $cz_side]
set wz [expr {round($cz_side / $cz_parts / 0.005) * 0.005}]
set x_czr [expr {$x_left - 2.5}]
set x_czl [expr {$x_czr - $cz_parts * ($wz + 2.4) + 2.4}]
set y_cz  [expr {($y_top / 2.0) - $cz_side / 2.0}]
for {set i 0} {$i < $cz_parts} {incr i} {
    set xi [expr {$x_czl + $wz / 2.0 + $i * ($wz + 2.4)}]
    mim cz$i $xi [expr {$y_cz + $cz_side / 2.0}] $wz $cz_side
    rect metal6 [expr {$xi - $wz / 2.0 + 1}] [expr {$y_cz - 5.5}] [expr {$xi + $wz / 2.0 - 1}] [expr {$y_cz + 3.0}]
}
# damp: TopMetal1 from xrz2's stack down and left to the strips' bar
set xdl [expr {[lindex $dn 0] - 0.4}]
# (the bar 1.8 um below the strips: TM1.b beside their top plates, MIM.e)
rect metal6 [expr {$x_czl + 1}] [expr {$y_cz - 5.5}] [expr {$xdl + 5.0}] [expr {$y_cz - 1.8}]
rect metal6 $xdl [expr {$y_cz - 5.5}] [expr {$xdl + 5.0}] [expr {$yd2 - 0.1}]
# bottom plates: Metal5 bar above the strips, down the right side into a stack under
# the left pin (TopVia1 / TopVia2)
set y_czt [expr {$y_cz + $cz_side}]
rect metal5 [expr {$x_czl + 0.3}] [expr {$y_czt - 0.3}] [expr {$x_czr + 2.5}] [expr {$y_czt + 3.0}]
rect metal5 [expr {$x_czr - 0.3}] [lindex $mesh_a 0] [expr {$x_left + $strap_w - 0.3}] [expr {$y_czt + 3.0}]
stack 5 7 [expr {$x_left + 0.5}] [expr {[lindex $mesh_a 0] + 0.5}] [expr {$x_left + $strap_w - 0.5}] [expr {[lindex $mesh_b 1] - 0.5}] [need ground] "xcz ground"

# ------------------------------------------------------------------------------
# Bias mirror, right of the row
# ------------------------------------------------------------------------------
# Its wiring carries microamperes (the follower's few hundred at most): single cuts
# (vstack).

# resistor centred at (x,y); returns its heads' centres, which the generator puts
# 0.24 um past the ends of the body (rsil 0.2)
proc rppd {inst x y w l {gen rppd}} {
    res $inst $x $y $w $l $gen
    set dy [expr {$l / 2.0 + ($gen eq "rsil" ? 0.2 : 0.24)}]
    return [list [list $x [expr {$y + $dy}]] [list $x [expr {$y - $dy}]]]
}
# ------------------------------------------------------------------------------
# Devices stand in one row; every terminal rises on Metal2 to its net's Metal3
# track above them (a lower terminal first steps left to a lane of its own).
# The capacitors sit above the tracks and drop to them on Metal4. A device is
# one line of the list below (rchain, mos, mirror_cap); a new net
# needs its name in tracks.
set y_dev   34.0
set y_track [expr {$y_top + 3.0}]
# mbias is the mirror's own bias net (xmirror.bias), not the row's bias
set tracks  {gnd vcc iref base vb ioff level mbias source1 source2 tail
             diode diode_source amp_out vg czero bias}
set cursor  $mx

proc track_y {net} {
    global y_track tracks
    expr {$y_track + 2.0 * [lsearch -exact $tracks $net]}
}

# terminal at (x,y) straight up to its track
proc rise {net x y} {
    wire metal2 0.5 $x $y $x [track_y $net]
    vstack 2 3 $x [track_y $net]
}

# lower terminals: each steps left to its own lane, the highest terminal to
# the nearest lane; a lower one first drops so that no step crosses a lane
proc step_left {x_dev terms} {
    set terms [lsort -real -decreasing -index 2 $terms]
    set i 0
    set y_step 1e9
    foreach t $terms {
        lassign $t net x y
        set y_step [expr {min($y, $y_step - 1.2)}]
        set lane [expr {$x_dev - 1.2 * ($i + 1)}]
        wire metal2 0.5 $x $y $x $y_step
        wire metal2 0.5 $x $y_step $lane $y_step
        rise $net $lane $y_step
        incr i
    }
}

# place the next device: reserve n_lanes lanes, then half its width
proc next_x {n_lanes half_width} {
    global cursor
    set x [expr {$cursor + 1.2 * $n_lanes + 1.5 + $half_width}]
    set cursor [expr {$x + $half_width}]
    return $x
}

# resistor chain of equal pieces (gen rppd or rhigh, w wide), joined top-top,
# bottom-bottom, ...; nodes: one name per junction from the first bottom head
# ("-" = internal).
proc rchain {name gen w l nodes} {
    global y_dev cursor
    set pieces [expr {[llength $nodes] - 1}]
    set lower {}
    set x0 [next_x 2 [expr {$w / 2.0}]]
    set pitch [expr {$w + 1.1}]
    for {set i 0} {$i < $pieces} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        lassign [rppd $name$i $x $y_dev $w $l $gen] top bottom
        set heads($i,t) $top
        set heads($i,b) $bottom
    }
    set cursor [expr {$x0 + ($pieces - 1) * $pitch + $w / 2.0}]
    for {set j 0} {$j <= $pieces} {incr j} {
        set net [lindex $nodes $j]
        set side [expr {$j % 2 ? "t" : "b"}]
        set piece [expr {$j == $pieces ? $j - 1 : $j}]
        lassign $heads($piece,$side) x y
        if {$j > 0 && $j < $pieces} {
            lassign $heads([expr {$j - 1}],$side) xa ya
            wire metal2 0.4 $xa $ya $x $y
        }
        if {$net eq "-"} continue
        if {$side eq "t"} {
            rise $net $x $y
        } else {
            lappend lower [list $net $x $y]
        }
    }
    step_left [expr {$x0 - $w / 2.0}] $lower
}

# hv MOS of nf fingers, w each: drains strapped on Metal2 at the top, sources
# at the bottom, gates joined by the generator and taken up from the top; a
# PMOS's n-well is its own, tied to body (vcc unless given)
proc mos {inst type w l nf d g s {body vcc}} {
    global y_dev
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0 + 0.6}]
    set x [next_x 1 [expr {$half + 3.0}]]
    set gen [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    device $inst $gen $x $y_dev w $w l $l nf $nf conn_gates 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set yd [expr {$y_dev + $w / 2.0 - 0.4}]
    set ys [expr {$y_dev - $w / 2.0 + 0.4}]
    for {set k 0} {$k <= $nf} {incr k} {
        vstack 1 2 [expr {$x0 + $k * $pitch}] [expr {$k % 2 ? $ys : $yd}]
    }
    set x1 [expr {$x0 - 0.3}]
    set x2 [expr {$x0 + $nf * $pitch + 0.3}]
    rect metal2 $x1 [expr {$yd - 0.3}] [expr {$x2 + 0.7}] [expr {$yd + 0.3}]
    rect metal2 $x1 [expr {$ys - 0.3}] $x2 [expr {$ys + 0.3}]
    set xg [expr {$x0 + $pitch / 2.0}]
    set yg [expr {$y_dev + $w / 2.0 + 0.5}]
    rect metal1 [expr {$xg - 0.3}] [expr {$yg - 0.3}] [expr {$xg + 0.3}] [expr {$yg + 0.3}]
    vstack 1 2 $xg $yg
    rise $g $xg $yg
    rise $d [expr {$x2 + 0.45}] $yd
    step_left [expr {$x1 - 0.3}] [list [list $s $x1 $ys]]
    # body tap beside the device: n-well tap on body, or substrate tap on gnd
    # (the kit's latch-up rule wants one within 20 um of every n+ region)
    set xt [expr {$x + $half + 1.5}]
    if {$type eq "p"} {
        rect nwell [expr {$x - $half - 1.0}] [expr {$ys - 1.5}] [expr {$xt + 1.5}] [expr {$yd + 1.8}]
        set diff hvnsubdiff
    } else {
        set diff psubdiff
        set body gnd
    }
    rect $diff [expr {$xt - 0.6}] $ys [expr {$xt + 0.6}] $yd
    rect metal1 [expr {$xt - 0.5}] [expr {$ys + 0.1}] [expr {$xt + 0.5}] [expr {$yd - 0.1}]
    rect ${diff}cont [expr {$xt - 0.3}] [expr {$ys + 0.3}] [expr {$xt + 0.3}] [expr {$yd - 0.3}]
    vstack 1 2 $xt $yd
    rise $body $xt $yd
}

# MIM capacitor above the tracks, split into equal pieces side by side (the kit
# limits one MIM to 5625 um2); both plates drop to their tracks
set cap_x   $mx
set y_caps  [expr {$y_track + 2.0 * [llength $tracks] + 4}]
proc mirror_cap {inst side top bottom} {
    global cap_x y_caps
    set parts [mim_parts $side]
    set w [expr {round($side / $parts / 0.005) * 0.005}]
    for {set i 0} {$i < $parts} {incr i} {
        set xc [expr {$cap_x + 3 + $w / 2.0 + 0.6}]
        set yc [expr {$y_caps + 4 + $side / 2.0 + 0.6}]
        mim $inst$i $xc $yc $w $side
        # top plate: TopMetal1 down past the bottom plate, then Metal4
        set xt [expr {$xc - 1.5}]
        wire metal6 2.0 $xt $yc $xt [expr {$y_caps + 1.5}]
        vstack 4 6 $xt [expr {$y_caps + 1.5}]
        wire metal4 0.8 $xt [expr {$y_caps + 1.5}] $xt [track_y $top]
        vstack 3 4 $xt [track_y $top]
        # bottom plate: Metal5 tab to a Metal4 drop
        set xb [expr {$xc + 1.5}]
        set yb [expr {$y_caps + 4}]
        rect metal5 [expr {$xb - 0.85}] [expr {$yb - 2.2}] [expr {$xb + 0.85}] [expr {$yb + 1}]
        vstack 4 5 $xb [expr {$yb - 1.5}]
        wire metal4 0.8 $xb [expr {$yb - 1.5}] $xb [track_y $bottom]
        vstack 3 4 $xb [track_y $bottom]
        set cap_x [expr {$xc + $w / 2.0 + 0.6}]
    }
}

# devices, in schematic order (hw/bias_mirror.sch), then the row's xrs; the
# reference Q1 stands in the row
rchain  rfeed rppd 0.5 $rmir_l {vb - - ioff base}
rchain  r12 rhigh 1.0 [expr {$r12_l / $r12_pieces}] [concat vcc [lrepeat [expr {$r12_pieces - 1}] -] level]
rchain  r13 rhigh 1.0 [expr {$r13_l / $r13_pieces}] [concat level [lrepeat [expr {$r13_pieces - 1}] -] gnd]
rchain  r7 rppd 0.5 [expr {$r7_l / $r7_pieces}] [concat vcc [lrepeat [expr {$r7_pieces - 1}] -] mbias]
mos     m1 n {*}$m1_wl mbias mbias gnd
mos     m2 n {*}$m23_wl vcc level source1
mos     m3 n {*}$m23_wl diode iref source2
rchain  r8 rppd 0.5 $r8_l {source1 tail}
rchain  r9 rppd 0.5 $r8_l {source2 tail}
mos     m4 n {*}$m4_wl tail mbias gnd
rchain  r10 rppd 0.5 $r10_l {vcc diode_source}
mos     m5 p {*}$m5_wl diode diode diode_source
rchain  r11 rppd 0.5 $r11_l {diode amp_out}
mos     m6 p {*}$m6_wl vg amp_out vcc
mos     m7 n {*}$m7_wl vb mbias gnd
mos     m8 n {*}$m8_wl vcc vg vb
mos     m9 p {*}$m9_wl gnd mbias iref iref
mos     m10 p {*}$m10_wl gnd vg vb vb
rchain  r14 rppd 0.5 [expr {$r14_l / $r14_pieces}] [concat vg [lrepeat [expr {$r14_pieces - 1}] -] gnd]
rchain  r15 rppd 0.5 $r15_l {czero base}
rchain  rs rppd {*}$rs_wl {vb bias}

mirror_cap c1 $c1_side iref czero
mirror_cap c5 $c5_side level gnd
mirror_cap c4 $c4_side vb gnd

set x_end [expr {max($cursor, $cap_x) + 3}]
foreach net $tracks {
    set w [expr {$net eq "iref" ? $w_iref : 0.8}]
    set x_from [expr {$net eq "gnd" ? $x_right - $strap_w : $mx - 20}]
    rect metal3 $x_from [expr {[track_y $net] - $w / 2}] $x_end [expr {[track_y $net] + $w / 2}]
}
# the mirror's substrate tap, on its gnd track
set xt [expr {$mx - 3}]
ptap [expr {$xt - 1.2}] [expr {$y_dev - 1.2}] [expr {$xt + 1.2}] [expr {$y_dev + 1.2}]
vstack 1 2 $xt $y_dev
wire metal2 0.6 $xt $y_dev $xt [track_y gnd]
vstack 2 3 $xt [track_y gnd]
# the gnd track into the right pin's TopMetal2 (TopVia2 2 cuts)
set yg [track_y gnd]
rect metal7 [expr {$x_right - $strap_w}] [lindex $mesh_b 1] $x_right [expr {$yg + 1.6}]
stack 3 7 [expr {$x_right - $strap_w + 0.5}] [expr {$yg - 2.0}] [expr {$x_right - 0.5}] [expr {$yg + 1.0}] {} "mirror gnd"

# ------------------------------------------------------------------------------
# Row buses into the mirror's tracks, probe labels
# ------------------------------------------------------------------------------
set i 0
foreach {net y} [list base $y_base bias $y_bias iref $y_iref] {
    set x_drop [expr {$mx - 10 - 1.2 * $i}]
    vstack 3 4 $x_drop $y
    wire metal4 0.8 $x_drop $y $x_drop [track_y $net]
    vstack 3 4 $x_drop [track_y $net]
    incr i
}
pin vcc metal3 [expr {$x_end - 2}] [expr {[track_y vcc] - 0.4}] $x_end [expr {[track_y vcc] + 0.4}]
# ioff enters at the mirror's end: no ioff bus crosses the c taps
pin ioff metal3 [expr {$x_end - 2}] [expr {[track_y ioff] - 0.4}] $x_end [expr {[track_y ioff] + 0.4}]
# the mirror's nets that benches probe keep their names through extraction
foreach net {vb level amp_out} name {vb xmirror_level xmirror_amp_out} {
    probe $name metal3 [expr {$x_end - 1}] [track_y $net]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
puts "gain_row: [box values] um"
gds write $build/gain_row_magic.gds
quit -noprompt
