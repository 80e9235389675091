# ==============================================================================
# gain_row.tcl  --  Magic layout of the drawn core, gain_row
# ==============================================================================
# magic -dnull -noconsole -rcfile <kit magicrc> layout/gain_row.tcl <build dir>
# The build dir holds npn13G2_x<Nx>.gds from layout/npn_pcell.py; the script
# writes <build dir>/gain_row_magic.gds, which layout/extblock.py finishes.

set build [lindex $argv end]
set kit   $::env(PDK_ROOT)/ihp-sg13g2

# ------------------------------------------------------------------------------
# Sizes (hw/gain_cell.sch, hw/bias_mirror.sch), in um
# ------------------------------------------------------------------------------
# Tap pitch of both lines, as the wire-load estimates of hw/cdtwa.spice took it:
# four taps at 100 um put vcas, iref and ioff about 300 um along the row.
set pitch      100.0

# gain cell
set cdiv       6.645            ;# Cdiv, square side
set cpad       3.60             ;# Cpad
set ccb        25.8             ;# Ccb
set feed_l     29.2             ;# Rfeed, rppd 0.5 um wide
set rgx_w      5.0              ;# Rgx
set rgx_l      0.5
set ce_nx      8
set cb_nx      4

# bias mirror
set ref_nx     1                ;# reference and replica HBTs
set rmir_l     29.2             ;# R1 to R4, the cell's feed geometry
set r5_l       46.4
set r6_l       2335.0           ;# drawn as r6_pieces in series
set r6_pieces  50
set r7_l       619.0
set r7_pieces  13
set r8_l       15.0             ;# R8 and R9
set r10_l      12.4
set r11_l      1.7
set c1_side    89.0             ;# above the kit's MIM area limit: drawn as halves
set c2_side    77.5             ;# likewise
set c3_side    73.0
set c4_side    44.7
set m1_wl      {4 4 1}          ;# w l fingers, w of each finger
set m23_wl     {10 2 2}
set m4_wl      {17.5 4 1}
set m5_wl      {20 0.5 5}
set m6_wl      {20 0.5 20}
set m7_wl      {15 4 1}

# ------------------------------------------------------------------------------
# Rows of the floor plan (y in um): b taps at y = 0, c taps at the top
# ------------------------------------------------------------------------------
set y_cdiv     6.0
set y_x        12.5             ;# base net run from the feed to the divider
set y_gnd      22.0             ;# gnd bus, over the CE emitters
set y_ce       22.0
set y_cb       30.5
set y_rgx      38.0
set y_vcas     47.0
set y_vb       51.0
set y_iref     55.0
set y_ioff     59.0
set y_base     16.5             ;# reference base to the mirror block
set y_top      64.0
set bus_w      1.6
set tm1_w      2.0              ;# b and c taps: TopMetal1 near its minimum width

# ------------------------------------------------------------------------------
# Drawing helpers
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

# via stack centred on (x,y) between metal levels lo and hi (6 = TopMetal1),
# n cuts in a row, each with its own landing pads
proc vias {lo hi x y {n 1}} {
    for {set level $lo} {$level < $hi} {incr level} {
        if {$level == 5} {
            set pad 1.7
            rect metal5 [expr {$x - $pad/2}] [expr {$y - $pad/2}] [expr {$x + $pad/2}] [expr {$y + $pad/2}]
            rect metal6 [expr {$x - $pad/2}] [expr {$y - $pad/2}] [expr {$x + $pad/2}] [expr {$y + $pad/2}]
            rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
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

# rppd of width w and length l, vertical; returns its heads' centres, which
# the generator puts 0.28 um past the ends of the body
proc rppd {inst x y w l} {
    device $inst rppd $x $y w $w l $l bar 0 guard 0
    set dy [expr {$l / 2.0 + 0.28}]
    return [list [list $x [expr {$y + $dy}]] [list $x [expr {$y - $dy}]]]
}

# MIM capacitor, top plate on TopMetal1 (C1), bottom plate on Metal5 (C2).
# The generator stops at 30 um a side, the kit's rule at 5625 um2 of area.
proc mim {inst x y w l} {
    device $inst cap_cmim $x $y w $w l $l lmax 100 wmax 100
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
    global cdiv cpad ccb feed_l rgx_w rgx_l ce_nx cb_nx tm1_w
    global y_cdiv y_x y_gnd y_ce y_cb y_rgx y_vcas y_vb y_top bus_w

    # divider: Cdiv on the b tap, Cpad beside it, x dropped at xx
    mim cdiv$k $xc $y_cdiv $cdiv $cdiv
    pin b$k metal6 [expr {$xc - $tm1_w / 2}] 0 [expr {$xc + $tm1_w / 2}] $y_cdiv
    set xx [expr {$xc + 8.5}]
    set xp [expr {$xc + 13.5}]
    rect metal5 $xc [expr {$y_cdiv - 1}] [expr {$xx + 0.85}] [expr {$y_cdiv + 1}]
    vias 2 6 $xx $y_cdiv
    mim cpad$k $xp $y_cdiv $cpad $cpad
    wire metal6 $tm1_w $xx $y_cdiv $xp $y_cdiv
    rect metal5 $xp [expr {$y_cdiv - 1}] [expr {$xp + 6}] [expr {$y_cdiv + 1}]
    vias 4 5 [expr {$xp + 5.5}] $y_cdiv
    wire metal4 1.0 [expr {$xp + 5.5}] $y_cdiv [expr {$xp + 5.5}] $y_gnd
    vias 3 4 [expr {$xp + 5.5}] $y_gnd

    # CE, centred on the tap, base fed from the divider
    set ce_x [expr {$xc - 0.925 * ($ce_nx - 1)}]
    npn ce$k $ce_nx $ce_x $y_ce
    wire metal2 0.6 $xx $y_cdiv $xx [expr {$y_ce - 2.2}]
    vias 1 2 $xx [expr {$y_ce - 2.2}]
    lassign [npn_span ce$k] bx1 bx2
    npn_tab ce$k b [expr {$bx2 - 3}] [expr {$xx + 0.4}] [expr {$y_ce - 2.5}]

    # feed from vb, beside the base: its lower head joins x at once
    set fx [expr {$xc + 12}]
    lassign [rppd feed$k $fx [expr {$y_x + 1 + $feed_l / 2.0}] 0.5 $feed_l] top bottom
    wire metal2 0.5 $fx [lindex $bottom 1] $fx $y_x
    wire metal2 0.5 $fx $y_x $xx $y_x
    wire metal2 0.5 $fx [lindex $top 1] $fx $y_vb
    vias 2 3 $fx $y_vb

    # CE emitter to the gnd bus
    rect metal2 [expr {$bx1 - 3}] [expr {$y_ce - 0.6}] $bx1 [expr {$y_ce + 0.6}]
    vias 2 3 [expr {$bx1 - 2}] $y_ce 2

    # CB above the CE; mid joins CE collector to CB emitter
    set cb_x [expr {$xc - 0.925 * ($cb_nx - 1)}]
    npn cb$k $cb_nx $cb_x $y_cb
    npn_tab ce$k c [expr {$xc - 0.6}] [expr {$xc + 0.6}] [expr {$y_ce + 2.4}]
    vias 1 2 $xc [expr {$y_ce + 2.1}]
    rect metal2 [expr {$xc - 0.4}] [expr {$y_ce + 1.8}] [expr {$xc + 0.4}] $y_cb

    # CB base (cb, dropped at xb): Rgx to vcas, Ccb to gnd
    lassign [npn_span cb$k] cx1 cx2
    npn_tab cb$k b [expr {$cx2 - 1.5}] $cx2 [expr {$y_cb - 2.4}]
    set rx [expr {$xc + 6.5}]
    set xb [expr {$xc + 10.5}]
    set yb [expr {$y_cb - 2.1}]
    wire metal1 0.6 [expr {$cx2 - 0.75}] $yb $xb $yb
    lassign [rppd rgx$k $rx $y_rgx $rgx_w $rgx_l] rtop rbottom
    vias 1 2 $xb $yb
    wire metal2 0.6 $xb $yb $xb [lindex $rbottom 1]
    wire metal2 0.4 $rx [lindex $rbottom 1] $xb [lindex $rbottom 1]
    wire metal2 0.6 $rx [lindex $rtop 1] $rx $y_vcas
    vias 2 3 $rx $y_vcas
    set ccx [expr {$xc + 22 + $ccb / 2.0}]
    mim ccb$k $ccx [expr {$y_cb + 3}] $ccb $ccb
    vias 2 6 $xb $yb
    wire metal6 2.0 $xb $yb $ccx $yb
    wire metal6 2.0 $ccx $yb $ccx [expr {$y_cb + 3}]
    set xg [expr {$ccx + $ccb / 2.0 + 1.5}]
    rect metal5 $ccx [expr {$y_cb + 2}] [expr {$xg + 1}] [expr {$y_cb + 4}]
    vias 3 5 $xg [expr {$y_cb + 3}]
    wire metal3 1.0 $xg [expr {$y_cb + 3}] $xg $y_gnd

    # CB collector up to the c tap on TopMetal1
    npn_tab cb$k c [expr {$xc - 1}] [expr {$xc + 1}] [expr {$y_cb + 4}]
    vias 1 6 $xc [expr {$y_cb + 3.6}]
    pin c$k metal6 [expr {$xc - $tm1_w / 2}] [expr {$y_cb + 2.75}] [expr {$xc + $tm1_w / 2}] $y_top

    # probe labels: signoff names the nested nets xcellK_x and xcellK_mid
    box $xx $y_x $xx $y_x
    label xcell${k}_x c metal2
    box $xc [expr {$y_ce + 2.8}] $xc [expr {$y_ce + 2.8}]
    label xcell${k}_mid c metal2
}

for {set k 1} {$k <= 4} {incr k} {
    gain_cell $k [expr {($k - 0.5) * $pitch}]
}

# ------------------------------------------------------------------------------
# Reference HBT between cells 2 and 3, dummies at both ends, substrate taps
# ------------------------------------------------------------------------------
# The reference sits at the CEs' height and orientation, under the same gnd bus.
set x_ref [expr {2 * $pitch}]
npn qref $ref_nx $x_ref $y_ce
vias 2 3 $x_ref $y_ce
npn_tab qref c [expr {$x_ref - 0.6}] [expr {$x_ref + 0.6}] [expr {$y_ce + 2.4}]
vias 1 2 $x_ref [expr {$y_ce + 2.1}]
wire metal2 0.6 $x_ref [expr {$y_ce + 2.1}] $x_ref $y_iref
vias 2 3 $x_ref $y_iref
npn_tab qref b [expr {$x_ref - 0.6}] [expr {$x_ref + 0.6}] [expr {$y_ce - 2.4}]
vias 1 2 $x_ref [expr {$y_ce - 2.1}]
wire metal2 0.6 $x_ref [expr {$y_ce - 2.1}] $x_ref $y_base
vias 2 3 $x_ref $y_base

# dummies: every terminal on gnd
proc dummy {inst x} {
    global y_ce
    npn $inst 1 $x $y_ce
    rect metal1 [expr {$x - 0.975}] [expr {$y_ce - 1.26}] [expr {$x + 0.975}] [expr {$y_ce + 1.46}]
    vias 2 3 $x $y_ce
}
dummy qdummy1 [expr {0.5 * $pitch - 17.5}]
dummy qdummy2 [expr {3.5 * $pitch + 17.5}]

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
ptap [expr {0.5 * $pitch - 27}] $y_ce $y_gnd
ptap [expr {3.5 * $pitch + 27}] $y_ce $y_gnd

# ------------------------------------------------------------------------------
# Bias mirror, beside the row
# ------------------------------------------------------------------------------
# Devices stand in one row; every terminal rises on Metal2 to its net's Metal3
# track above them (a lower terminal first steps left to a lane of its own).
# The capacitors sit above the tracks and drop to them on Metal4.
set mx      [expr {4 * $pitch + 12}]
set y_dev   34.0
set y_track 72.0
set tracks  {gnd vcc iref base vb vcas ioff level level_filtered bias
             source1 source2 tail diode diode_source amp_out}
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

# resistor chain of equal rppd pieces, joined top-top, bottom-bottom, ...;
# nodes: one name per junction from the first bottom head ("-" = internal)
proc rchain {name w l nodes} {
    global y_dev
    set pieces [expr {[llength $nodes] - 1}]
    set lower {}
    set x0 [next_x 2 0.5]
    set pitch 1.6
    for {set i 0} {$i < $pieces} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        lassign [rppd $name$i $x $y_dev $w $l] top bottom
        set heads($i,t) $top
        set heads($i,b) $bottom
    }
    global cursor
    set cursor [expr {$x0 + ($pieces - 1) * $pitch + 0.5}]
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
    step_left $x0 $lower
}

# hv MOS of nf fingers, w each: drains strapped on Metal2 at the top, sources
# at the bottom, gates joined by the generator and taken up from the top
proc mos {inst type w l nf d g s} {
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
    # body tap beside the device: n-well tap on vcc, or substrate tap on gnd
    # (the kit's latch-up rule wants one within 20 um of every n+ region)
    set xt [expr {$x + $half + 1.5}]
    if {$type eq "p"} {
        rect nwell [expr {$x - $half - 1.0}] [expr {$ys - 1.5}] [expr {$xt + 1.5}] [expr {$yd + 1.8}]
        set diff hvnsubdiff
        set body vcc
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

# MIM capacitor above the tracks, split into `parts` equal pieces side by side
# (the kit limits one MIM to 5625 um2); both plates drop to their tracks
set cap_x   $mx
set y_caps  [expr {$y_track + 2.0 * [llength $tracks] + 4}]
proc mirror_cap {inst side parts top bottom} {
    global cap_x y_caps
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

# devices, in schematic order
mirror_npn qlevel $ref_nx vcas vcas level
rchain  rfeed 0.5 $rmir_l {vb - - ioff base}
rchain  r5 0.5 $r5_l {level gnd}
set r6_nodes [concat level [lrepeat [expr {$r6_pieces - 1}] -] level_filtered]
rchain  r6 0.5 [expr {$r6_l / $r6_pieces}] $r6_nodes
set r7_nodes [concat vcc [lrepeat [expr {$r7_pieces - 1}] -] bias]
rchain  r7 0.5 [expr {$r7_l / $r7_pieces}] $r7_nodes
mos     m1 n {*}$m1_wl bias bias gnd
mos     m2 n {*}$m23_wl vcc level_filtered source1
mos     m3 n {*}$m23_wl diode iref source2
rchain  r8 0.5 $r8_l {source1 tail}
rchain  r9 0.5 $r8_l {source2 tail}
mos     m4 n {*}$m4_wl tail bias gnd
rchain  r10 0.5 $r10_l {vcc diode_source}
mos     m5 p {*}$m5_wl diode diode diode_source
rchain  r11 0.5 $r11_l {diode amp_out}
mos     m6 p {*}$m6_wl vb amp_out vcc
mos     m7 n {*}$m7_wl vb bias gnd

mirror_cap c1 $c1_side 2 iref base
mirror_cap c2 $c2_side 2 level_filtered gnd
mirror_cap c3 $c3_side 1 level_filtered vcc
mirror_cap c4 $c4_side 1 vb gnd

set x_end [expr {max($cursor, $cap_x) + 3}]
foreach net $tracks {
    rect metal3 [expr {$mx - 20}] [expr {[track_y $net] - 0.4}] $x_end [expr {[track_y $net] + 0.4}]
}
ptap [expr {$mx - 3}] $y_dev [track_y gnd]

# ------------------------------------------------------------------------------
# Row buses into the mirror's tracks, ports and probe labels
# ------------------------------------------------------------------------------
set x_start 18.0
set i 0
foreach {net y} [list gnd $y_gnd base $y_base vcas $y_vcas vb $y_vb iref $y_iref ioff $y_ioff] {
    set x_drop [expr {$mx - 10 - 1.2 * $i}]
    set x_from [expr {$net eq "base" ? $x_ref : $x_start}]
    rect metal3 $x_from [expr {$y - $bus_w / 2}] [expr {$x_drop + 0.4}] [expr {$y + $bus_w / 2}]
    vias 3 4 $x_drop $y
    wire metal4 0.8 $x_drop $y $x_drop [track_y $net]
    vias 3 4 $x_drop [track_y $net]
    incr i
}
foreach {net y} [list gnd $y_gnd vcas $y_vcas iref $y_iref ioff $y_ioff] {
    pin $net metal3 $x_start [expr {$y - $bus_w / 2}] [expr {$x_start + 2}] [expr {$y + $bus_w / 2}]
}
box $x_start $y_vb [expr {$x_start + 2}] $y_vb
label vb c metal3
pin vcc metal3 [expr {$x_end - 2}] [expr {[track_y vcc] - 0.4}] $x_end [expr {[track_y vcc] + 0.4}]
box [expr {$x_end - 1}] [track_y level] [expr {$x_end - 1}] [track_y level]
label xmirror_level c metal3

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
puts "gain_row: [box values] um"
gds write $build/gain_row_magic.gds
quit -noprompt
