# ==============================================================================
# gain_row.tcl  --  Magic layout of the drawn core, gain_row
# ==============================================================================
# magic -dnull -noconsole -rcfile <kit magicrc> layout/gain_row.tcl <build dir>
# The build dir holds npn13G2_x<Nx>.gds from layout/npn_pcell.py; the script
# writes <build dir>/gain_row_magic.gds, which layout/extblock.py finishes.

set build [lindex $argv end]
set kit   $::env(PDK_ROOT)/ihp-sg13g2

# ------------------------------------------------------------------------------
# Sizes (hw/gain_cell.sch, hw/bias_mirror.sch, hw/gain_row.spice), in um
# ------------------------------------------------------------------------------
# Each size below is the schematic's; a change there is one edit here.
# Tap pitch of both lines: four taps at 100 um.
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
set cz_side    163.0            ;# xcz: strips of one MIM each

# ------------------------------------------------------------------------------
# Rows of the floor plan (y in um), from the sizes: b taps at the bottom edge,
# c taps at the top
# ------------------------------------------------------------------------------
# Cdiv's MIM starts 1.4 um above y = 0; the CE stands 3.6 um above its bottom
# plate, so the base drops straight onto it. R1 and R3 stand left of the CE,
# R_E and Ce right of it, Cpad between Cdiv and Ce, Ccb beyond them; the gnd
# bus runs below all, the other buses above the CB, so that the c tap is short.
set y_cdiv     [expr {1.4 + $cdiv / 2.0}]
set y_ce       [expr {$y_cdiv + $cdiv / 2.0 + 4.2}]
set y_cb       [expr {$y_ce + 7.5}]
set y_rgx      [expr {$y_cb + 7.5}]
set y_r1       [expr {$y_ce - 1.14 - [lindex $r1_wl 1] / 2.0 - 0.2}]
set y_ceb      [expr {$y_ce - 2.6 - $ce_side - 1.2}]   ;# Ce's bottom plate, lower edge
set y_gnd      [expr {min($y_r1 - [lindex $r1_wl 1] / 2.0 - 0.2 - 0.85, $y_ceb) - 2.2}]
set y_base     [expr {$y_rgx + 5.0}]
set y_vcas     [expr {$y_base + 4.0}]
set y_bias     [expr {$y_base + 8.0}]
set y_iref     [expr {$y_base + 12.0}]
set y_ioff     [expr {$y_base + 16.0}]
set y_top      [expr {$y_base + 21.0}]
set bus_w      1.6
set tm1_w      2.0              ;# b and c taps: TopMetal1 near its minimum width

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

# via stack centred on (x,y) between metal levels lo and hi (6 = TopMetal1,
# 7 = TopMetal2), n cuts in a row, each with its own landing pads
proc vias {lo hi x y {n 1}} {
    for {set level $lo} {$level < $hi} {incr level} {
        if {$level == 5} {
            set pad 1.7
            rect metal5 [expr {$x - $pad/2}] [expr {$y - $pad/2}] [expr {$x + $pad/2}] [expr {$y + $pad/2}]
            rect metal6 [expr {$x - $pad/2}] [expr {$y - $pad/2}] [expr {$x + $pad/2}] [expr {$y + $pad/2}]
            rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
            continue
        }
        if {$level == 6} {
            # TopVia2: Magic cuts one 0.9 um via 0.5 um inside a 2 um pad
            rect via6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
            continue
        }
        set up [expr {$level + 1}]
        for {set i 0} {$i < $n} {incr i} {
            set cx [expr {$x + ($i - ($n - 1) / 2.0) * 0.6}]
            rect metal$level [expr {$cx - 0.3}] [expr {$y - 0.3}] [expr {$cx + 0.3}] [expr {$y + 0.3}]
            rect metal$up [expr {$cx - 0.3}] [expr {$y - 0.3}] [expr {$cx + 0.3}] [expr {$y + 0.3}]
            rect via$level [expr {$cx - 0.15}] [expr {$y - 0.15}] [expr {$cx + 0.15}] [expr {$y + 0.15}]
        }
    }
}

# top-cell port: a label on a drawn metal shape
proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box $x1 $y1 $x2 $y2
    label $net c $layer
    port make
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

# npn13G2 of nx emitters, origin at (x,y), and its terminal bars:
# collector bar (Metal1) above, base bar (Metal1) below, emitter strap (Metal2)
proc npn {inst nx x y} {
    global placed
    set cell [expr {$nx == 1 ? "npn13G2" : "npn13G2_x$nx"}]
    load gain_row
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $inst
    set placed($inst) [list $cell $x $y $nx]
}
proc npn_span {inst} {
    global placed
    lassign $placed($inst) cell x y nx
    return [list [expr {$x - 0.9}] [expr {$x + 1.85 * ($nx - 1) + 0.9}]]
}
proc npn_c {inst} { global placed; lassign $placed($inst) c x y; expr {$y + 1.24} }
proc npn_b {inst} { global placed; lassign $placed($inst) c x y; expr {$y - 1.14} }

# collector and base bars carried out of the device on Metal1 (dy > 0: up)
proc npn_tab {inst term x1 x2 y_end} {
    set yb [expr {$term == "c" ? [npn_c $inst] : [npn_b $inst]}]
    rect metal1 $x1 $yb $x2 $y_end
}

# resistor (rppd, or rhigh) of width w and length l, vertical; returns its
# heads' centres, which the generator puts 0.24 um past the ends of the body
proc rppd {inst x y w l {gen rppd}} {
    device $inst $gen $x $y w $w l $l bar 0 guard 0
    # rsil's contacts sit 0.2 um past the body, rppd's and rhigh's 0.24 um
    set dy [expr {$l / 2.0 + ($gen eq "rsil" ? 0.2 : 0.24)}]
    return [list [list $x [expr {$y + $dy}]] [list $x [expr {$y - $dy}]]]
}

# Metal3 strap over a wide resistor's head at (x,y), w long: a Via2 strip along
# the head's Metal2 (Magic cuts it into vias), the strap reaching `out` um away
# from the body (dir +1 up)
proc strap {x y w dir out} {
    via2_row [expr {$x - $w / 2.0 + 0.1}] [expr {$x + $w / 2.0 - 0.1}] $y
    rect metal3 [expr {$x - $w / 2.0 + 0.1}] [expr {$y - $dir * 0.185}] [expr {$x + $w / 2.0 - 0.1}] [expr {$y + $dir * $out}]
}

# Via2 strip on a Metal2 plate, x1 to x2 at height y
proc via2_row {x1 x2 y} {
    rect metal2 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    rect via2 [expr {$x1 + 0.2}] [expr {$y - 0.15}] [expr {$x2 - 0.2}] [expr {$y + 0.15}]
}

# MIM capacitor, top plate on TopMetal1 (C1), bottom plate on Metal5 (C2).
# The generator stops at 30 um a side, the kit's rule at 5625 um2 of area.
proc mim {inst x y w l} {
    device $inst cap_cmim $x $y w $w l $l lmax 200 wmax 200
}

# equal strips needed for a square MIM of this side, each under the area limit
proc mim_parts {side} {
    expr {int(ceil($side * $side / 5600.0))}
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
# One gain cell, its tap at x = xc
# ------------------------------------------------------------------------------
proc gain_cell {k xc} {
    global cdiv cpad ccb ce_side r1_wl r1_gen r3_wl re_wl rgx_wl ce_nx cb_nx tm1_w
    global y_cdiv y_gnd y_ce y_cb y_rgx y_vcas y_bias y_top y_r1

    # CE, centred on the tap
    set ce_x [expr {$xc - 0.925 * ($ce_nx - 1)}]
    npn ce$k $ce_nx $ce_x $y_ce
    lassign [npn_span ce$k] bx1 bx2
    set y_bb [expr {$y_ce - 1.14}]

    # Cdiv under the CE: b on its top plate, x its bottom plate, which meets
    # the base tab through one via stack
    mim cdiv$k $xc $y_cdiv $cdiv $cdiv
    set y_m5 [expr {$y_cdiv + $cdiv / 2.0 + 0.6}]
    set y_xs [expr {$y_m5 - 0.3}]
    rect metal1 [expr {$xc - 0.6}] [expr {$y_xs - 0.3}] [expr {$xc + 0.6}] [expr {$y_bb - 0.1}]
    vias 1 5 $xc $y_xs

    # R1 (b to x) and R3 (bias to x) left of the CE; their x heads join the
    # base bar on Metal1 at its height
    lassign $r1_wl w l
    set xr [expr {$bx1 - 3.35 + 0.9 - 1.7}]
    set xr3 [expr {$xr - 3.0}]
    lassign [rppd r1_$k $xr $y_r1 $w $l $r1_gen] top bottom
    rect metal1 [expr {$xr3 - 0.3}] [expr {$y_bb - 0.12}] $bx1 [expr {$y_bb + 0.12}]
    lassign $r3_wl w l
    lassign [rppd r3_$k $xr3 [expr {$y_bb + $l / 2.0 + 0.24}] $w $l] rtop rbottom
    wire metal2 0.5 $xr3 [lindex $rtop 1] $xr3 $y_bias
    vias 2 7 $xr3 $y_bias
    # R1's b head: stack to TopMetal1, across to the b tap below Cdiv
    set y_bh [lindex $bottom 1]
    vias 2 6 $xr $y_bh
    set y_bl [expr {min($y_bh, $y_cdiv - $cdiv / 2.0 + 0.2 - 1.7 - $tm1_w / 2)}]
    wire metal6 $tm1_w $xr $y_bl $xc $y_bl
    pin b$k metal6 [expr {$xc - $tm1_w / 2}] [expr {$y_gnd - 2.0}] [expr {$xc + $tm1_w / 2}] $y_cdiv

    # Cpad right of Cdiv's top corner: x from Cdiv's bottom plate up through
    # one TopVia1, 1.64 um clear of Cdiv's top plate
    set xv [expr {$xc + $cdiv / 2.0 + 2.4}]
    set xp [expr {$xv + 1.55 + 0.6 + $cpad / 2.0}]
    set yp [expr {$y_m5 - 0.6 - $cpad / 2.0}]
    rect metal5 [expr {$xc + $cdiv / 2.0}] [expr {$yp - 0.85}] [expr {$xv + 0.85}] [expr {$yp + 0.85}]
    vias 5 6 $xv $yp
    mim cpad$k $xp $yp $cpad $cpad
    rect metal6 [expr {$xv - 0.85}] [expr {$yp - 0.85}] $xp [expr {$yp + 0.85}]

    # R_E right of the CE: e head up, gnd head down; Ce below it, its bottom
    # plate joined to Cpad's and to Ccb's
    lassign $re_wl w l
    set x_re [expr {$bx2 + 3.35 - 0.9 + 2.3 + $w / 2.0}]
    set y_re [expr {$y_ce - 1.0}]
    set xe1 [expr {$x_re - $w / 2.0 + 0.1}]
    set xe2 [expr {$x_re + $w / 2.0 - 0.1}]
    lassign [rppd re$k $x_re $y_re $w $l] top bottom
    strap $x_re [lindex $top 1] $w 1 [expr {$y_ce + 0.5 - [lindex $top 1]}]
    strap $x_re [lindex $bottom 1] $w -1 [expr {[lindex $bottom 1] - $y_gnd + $::bus_w / 2}]
    # e: Metal3 plate over the CE's emitter onto R_E's strap
    via2_row $bx1 $bx2 [expr {$y_ce - 0.3}]
    via2_row $bx1 $bx2 [expr {$y_ce + 0.3}]
    rect metal3 $bx1 [expr {$y_ce - 0.5}] $xe2 [expr {$y_ce + 0.5}]
    set x_ce [expr {$xp + $cpad / 2.0 + 1.8 + $ce_side / 2.0}]
    set y_cem [expr {$y_ce - 2.6 - $ce_side / 2.0}]
    mim cem$k $x_ce $y_cem $ce_side $ce_side
    vias 3 6 $x_ce $y_ce
    wire metal6 2.0 $x_ce $y_ce $x_ce $y_cem
    set ce_r [expr {$x_ce + $ce_side / 2.0 + 0.6}]
    rect metal5 [expr {$xp + $cpad / 2.0}] [expr {$yp - 0.8}] $x_ce [expr {$yp + 0.8}]
    rect metal5 [expr {$x_ce - 0.5}] [expr {$y_gnd - 0.5}] [expr {$x_ce + 0.5}] $y_cem
    vias 3 5 $x_ce $y_gnd

    # CB above the CE; mid joins CE collector to CB emitter
    set cb_x [expr {$xc - 0.925 * ($cb_nx - 1)}]
    npn cb$k $cb_nx $cb_x $y_cb
    npn_tab ce$k c [expr {$xc - 0.6}] [expr {$xc + 0.6}] [expr {$y_ce + 2.4}]
    vias 1 2 $xc [expr {$y_ce + 2.1}]
    rect metal2 [expr {$xc - 0.4}] [expr {$y_ce + 1.8}] [expr {$xc + 0.4}] $y_cb

    # CB base (cb, dropped at xb): Rgx to vcas, Ccb to gnd
    lassign $rgx_wl w l
    lassign [npn_span cb$k] cx1 cx2
    npn_tab cb$k b [expr {$cx2 - 1.5}] $cx2 [expr {$y_cb - 2.4}]
    set rx [expr {$xc + 6.5}]
    set xb [expr {$xc + 10.5}]
    set yb [expr {$y_cb - 2.1}]
    wire metal1 0.6 [expr {$cx2 - 0.75}] $yb $xb $yb
    lassign [rppd rgx$k $rx $y_rgx $w $l] rtop rbottom
    vias 1 2 $xb $yb
    wire metal2 0.6 $xb $yb $xb [lindex $rbottom 1]
    wire metal2 0.4 $rx [lindex $rbottom 1] $xb [lindex $rbottom 1]
    wire metal2 0.6 $rx [lindex $rtop 1] $rx $y_vcas
    vias 2 3 $rx $y_vcas
    # Ccb right of R_E and Ce, level with Ce; its bottom plate drops to the
    # gnd bus, its top plate meets cb on TopMetal1 above R_E
    set ccx [expr {max($xe2 + 0.1, $ce_r) + 2.6 + $ccb / 2.0}]
    set ccy [expr {$y_cem - $ce_side / 2.0 + $ccb / 2.0}]
    mim ccb$k $ccx $ccy $ccb $ccb
    vias 2 6 $xb $yb
    wire metal6 2.0 $xb $yb $ccx $yb
    rect metal5 [expr {$ccx - 0.5}] [expr {$y_gnd - 0.5}] [expr {$ccx + 0.5}] $ccy
    vias 3 5 $ccx $y_gnd

    # CB collector up to the c tap on TopMetal1
    npn_tab cb$k c [expr {$xc - 1}] [expr {$xc + 1}] [expr {$y_cb + 4}]
    vias 1 6 $xc [expr {$y_cb + 3.6}]
    pin c$k metal6 [expr {$xc - $tm1_w / 2}] [expr {$y_cb + 2.75}] [expr {$xc + $tm1_w / 2}] $y_top

    # probe labels: the row's nets xK, eK, midK (hw/gain_row.spice)
    box $xc [expr {$y_xs + 0.8}] $xc [expr {$y_xs + 0.8}]
    label x$k c metal1
    box $xc [expr {$y_ce + 0.2}] $xc [expr {$y_ce + 0.2}]
    label e$k c metal3
    box $xc [expr {$y_ce + 2.8}] $xc [expr {$y_ce + 2.8}]
    label mid$k c metal2
}

for {set k 1} {$k <= 4} {incr k} {
    gain_cell $k [expr {($k - 0.5) * $pitch}]
}

# ------------------------------------------------------------------------------
# Reference HBT between cells 2 and 3, dummies at both ends, substrate taps
# ------------------------------------------------------------------------------
# The reference sits at the CEs' height and orientation; its emitter drops to
# the gnd bus, its base rises beside it to the base bus.
set x_ref [expr {2 * $pitch + 25}]
npn qref $ref_nx $x_ref $y_ce
vias 2 3 $x_ref $y_ce
wire metal3 1.0 $x_ref $y_ce $x_ref $y_gnd
npn_tab qref c [expr {$x_ref - 0.6}] [expr {$x_ref + 0.6}] [expr {$y_ce + 2.4}]
vias 1 2 $x_ref [expr {$y_ce + 2.1}]
wire metal2 0.6 $x_ref [expr {$y_ce + 2.1}] $x_ref $y_iref
vias 2 3 $x_ref $y_iref
npn_tab qref b [expr {$x_ref - 0.6}] [expr {$x_ref + 0.6}] [expr {$y_ce - 2.4}]
vias 1 2 $x_ref [expr {$y_ce - 2.1}]
set x_refb [expr {$x_ref + 2}]
wire metal2 0.6 $x_ref [expr {$y_ce - 2.1}] $x_refb $y_base
vias 2 3 $x_refb $y_base

# dummies: every terminal on gnd, dropped on Metal4 across the R_E straps
proc dummy {inst x} {
    global y_ce y_gnd
    npn $inst 1 $x $y_ce
    rect metal1 [expr {$x - 0.975}] [expr {$y_ce - 1.26}] [expr {$x + 0.975}] [expr {$y_ce + 1.46}]
    vias 2 4 $x $y_ce
    wire metal4 0.6 $x $y_ce $x $y_gnd
    vias 3 4 $x $y_gnd
}
dummy qdummy1 [expr {0.5 * $pitch - 19}]
dummy qdummy2 [expr {3.5 * $pitch + 72}]

# substrate tap on gnd, joined to the gnd bus on Metal2
proc ptap {x y y_bus} {
    rect psubdiff [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    rect metal1 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    rect psubdiffcont [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    box [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
    label gnd c metal1
    vias 1 2 $x $y
    wire metal2 0.6 $x $y $x $y_bus
    vias 2 3 $x $y_bus
}
ptap [expr {0.5 * $pitch - 32}] $y_ce $y_gnd
ptap [expr {3.5 * $pitch + 85}] $y_ce $y_gnd

# ------------------------------------------------------------------------------
# Return network, left of the row (hw/gain_row.spice)
# ------------------------------------------------------------------------------
# bias is the cells' low-impedance node: a TopMetal2 bus over the row, joined
# to every R3 and to a Metal3 strap on xrz2's lower head. xrz2's upper head is
# damp (TopMetal1 to the xcz strips, whose bottom plates go to gnd).
set x_rz    -32.0               ;# centre of xrz2
set y_rz2   35.0                ;# xrz2: bias below, damp above
set x_czr   -62.0               ;# right edge of the xcz strips
set y_cz    8.0                 ;# their lower edge
set y_tm2   [list $y_vcas [expr {$y_vcas + 10}]]   ;# TopMetal2 bias bus along the row

lassign $rz_wl w l
set xa [expr {$x_rz - $w / 2.0}]
set xz [expr {$x_rz + $w / 2.0}]
lassign [rppd rz2 $x_rz $y_rz2 $w $l] top2 bot2

# bias: Metal3 strap below the lower head, stacks up to TopMetal2
strap $x_rz [lindex $bot2 1] $w -1 4.2
set y_st [expr {[lindex $bot2 1] - 2.2}]
# TopMetal2 stays under 30 um wide here (no slits): stacks under its middle
set x_tm2 [expr {min($w, 28.0) / 2.0}]
for {set x [expr {$x_rz - $x_tm2 + 2}]} {$x <= $x_rz + $x_tm2 - 2} {set x [expr {$x + 4}]} {
    vias 3 7 $x $y_st
}
lassign $y_tm2 t1 t2
rect metal7 [expr {$x_rz - $x_tm2}] [expr {$y_st - 2}] [expr {$x_rz + $x_tm2}] $t2
rect metal7 $xa $t1 [expr {3.5 * $pitch + 14}] $t2
box $x_rz $t2 $x_rz $t2
label bias c metal7

# damp: Metal3 strap, stacks to TopMetal1, across to the xcz strips
strap $x_rz [lindex $top2 1] $w 1 2.2
set y_dp [expr {[lindex $top2 1] + 1.4}]
for {set x [expr {$xa + 2}]} {$x <= $xz - 2} {set x [expr {$x + 4}]} {
    vias 3 6 $x $y_dp
}
set x_dv [expr {$x_czr + 4}]
wire metal6 3.5 [expr {$xz - 2}] $y_dp $x_dv 3.75

# xcz: strips of one MIM each, top plates joined below on TopMetal1, bottom
# plates above and at the left on Metal5, down to the gnd bus
set cz_parts [mim_parts $cz_side]
set wz [expr {round($cz_side / $cz_parts / 0.005) * 0.005}]
set x_czl [expr {$x_czr - $cz_parts * ($wz + 2.4) + 2.4}]
for {set i 0} {$i < $cz_parts} {incr i} {
    set xi [expr {$x_czl + $wz / 2.0 + $i * ($wz + 2.4)}]
    mim cz$i $xi [expr {$y_cz + $cz_side / 2.0}] $wz $cz_side
    rect metal6 [expr {$xi - 2}] 3.75 [expr {$xi + 2}] [expr {$y_cz + 6}]
}
wire metal6 3.5 $x_dv 3.75 [expr {$x_czl + $wz / 2.0}] 3.75
set y_czt [expr {$y_cz + $cz_side}]
rect metal5 [expr {$x_czl + 0.3}] [expr {$y_czt - 0.3}] [expr {$x_czr - 0.3}] [expr {$y_czt + 2.5}]
rect metal5 [expr {$x_czl - 3}] [expr {$y_gnd - 1}] [expr {$x_czl + 0.3}] [expr {$y_czt + 2.5}]
set x_gz [expr {$x_czl - 1.5}]
vias 3 5 $x_gz $y_gnd

# ------------------------------------------------------------------------------
# Bias mirror, beside the row
# ------------------------------------------------------------------------------
# Devices stand in one row; every terminal rises on Metal2 to its net's Metal3
# track above them (a lower terminal first steps left to a lane of its own).
# The capacitors sit above the tracks and drop to them on Metal4. A device is
# one line of the list below (rchain, mos, mirror_npn, mirror_cap); a new net
# needs its name in tracks.
set mx      [expr {4 * $pitch + 60}]
set y_dev   34.0
set y_track [expr {max(72.0, $y_top + 2)}]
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
    vias 2 3 $x [track_y $net]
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
# ("-" = internal). Heads of a wide piece get Metal3 straps.
proc rchain {name gen w l nodes} {
    global y_dev cursor
    set pieces [expr {[llength $nodes] - 1}]
    set lower {}
    set x0 [next_x 2 [expr {$w / 2.0}]]
    set pitch [expr {$w + 1.1}]
    for {set i 0} {$i < $pieces} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        lassign [rppd $name$i $x $y_dev $w $l $gen] top bottom
        if {$w >= 10} {
            strap $x [lindex $top 1] $w 1 1.5
            strap $x [lindex $bottom 1] $w -1 1.5
        }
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
        vias 1 2 [expr {$x0 + $k * $pitch}] [expr {$k % 2 ? $ys : $yd}]
    }
    set x1 [expr {$x0 - 0.3}]
    set x2 [expr {$x0 + $nf * $pitch + 0.3}]
    rect metal2 $x1 [expr {$yd - 0.3}] [expr {$x2 + 0.7}] [expr {$yd + 0.3}]
    rect metal2 $x1 [expr {$ys - 0.3}] $x2 [expr {$ys + 0.3}]
    set xg [expr {$x0 + $pitch / 2.0}]
    set yg [expr {$y_dev + $w / 2.0 + 0.5}]
    rect metal1 [expr {$xg - 0.3}] [expr {$yg - 0.3}] [expr {$xg + 0.3}] [expr {$yg + 0.3}]
    vias 1 2 $xg $yg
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
    vias 1 2 $xt $yd
    rise $body $xt $yd
}

# npn13G2 of the mirror: c and b on nets, e on a net
proc mirror_npn {inst nx c b e} {
    global y_dev
    set x [next_x 2 [expr {0.925 * ($nx - 1) + 3.4}]]
    set xo [expr {$x - 0.925 * ($nx - 1)}]
    npn $inst $nx $xo $y_dev
    lassign [npn_span $inst] x1 x2
    npn_tab $inst c [expr {$x2 - 1.2}] $x2 [expr {$y_dev + 2.4}]
    vias 1 2 [expr {$x2 - 0.6}] [expr {$y_dev + 2.1}]
    rise $c [expr {$x2 - 0.6}] [expr {$y_dev + 2.1}]
    npn_tab $inst b $x1 [expr {$x1 + 1.2}] [expr {$y_dev - 2.4}]
    vias 1 2 [expr {$x1 + 0.6}] [expr {$y_dev - 2.1}]
    step_left [expr {$x1 - 2.4}] [list [list $e $x1 $y_dev] [list $b [expr {$x1 + 0.6}] [expr {$y_dev - 2.1}]]]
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
        vias 4 6 $xt [expr {$y_caps + 1.5}]
        wire metal4 0.8 $xt [expr {$y_caps + 1.5}] $xt [track_y $top]
        vias 3 4 $xt [track_y $top]
        # bottom plate: Metal5 tab to a Metal4 drop
        set xb [expr {$xc + 1.5}]
        set yb [expr {$y_caps + 4}]
        rect metal5 [expr {$xb - 0.85}] [expr {$yb - 2.2}] [expr {$xb + 0.85}] [expr {$yb + 1}]
        vias 4 5 $xb [expr {$yb - 1.5}]
        wire metal4 0.8 $xb [expr {$yb - 1.5}] $xb [track_y $bottom]
        vias 3 4 $xb [track_y $bottom]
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
    rect metal3 [expr {$mx - 20}] [expr {[track_y $net] - 0.4}] $x_end [expr {[track_y $net] + 0.4}]
}
ptap [expr {$mx - 3}] $y_dev [track_y gnd]

# ------------------------------------------------------------------------------
# Row buses into the mirror's tracks, ports and probe labels
# ------------------------------------------------------------------------------
set x_start 8.0
set i 0
foreach {net y} [list gnd $y_gnd base $y_base bias $y_bias iref $y_iref ioff $y_ioff] {
    set x_drop [expr {$mx - 10 - 1.2 * $i}]
    set x_from [expr {$net eq "base" ? $x_refb : $net eq "gnd" ? $x_gz - 0.5 : $x_start}]
    rect metal3 $x_from [expr {$y - $bus_w / 2}] [expr {$x_drop + 0.4}] [expr {$y + $bus_w / 2}]
    vias 3 4 $x_drop $y
    wire metal4 0.8 $x_drop $y $x_drop [track_y $net]
    vias 3 4 $x_drop [track_y $net]
    incr i
}
rect metal3 $x_start [expr {$y_vcas - $bus_w / 2}] [expr {3.5 * $pitch + 8}] [expr {$y_vcas + $bus_w / 2}]
foreach {net y} [list gnd $y_gnd vcas $y_vcas iref $y_iref ioff $y_ioff] {
    pin $net metal3 $x_start [expr {$y - $bus_w / 2}] [expr {$x_start + 2}] [expr {$y + $bus_w / 2}]
}
pin vcc metal3 [expr {$x_end - 2}] [expr {[track_y vcc] - 0.4}] $x_end [expr {[track_y vcc] + 0.4}]
# the mirror's nets that benches probe keep their names through extraction
foreach net {vb level amp_out} name {vb xmirror_level xmirror_amp_out} {
    box [expr {$x_end - 1}] [track_y $net] [expr {$x_end - 1}] [track_y $net]
    label $name c metal3
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
puts "gain_row: [box values] um"
gds write $build/gain_row_magic.gds
quit -noprompt
