# ==============================================================================
# steer_switch.tcl: switch band cells of the steering row
# ==============================================================================
# Sourced into a Magic session, it leaves switch_msb and switch_lsb in memory.
#
# Each cell holds two bands, outn's below and outp's above; the outp band is the outn band
# turned by 180 degrees about the cell's centre, so both outputs see the same wiring. Rows
# face each other in pairs across a drain gap, where one Metal1 strip takes both rows'
# drains of a column, and bring sources and gates out on their far sides (a poly bar under
# a Metal1 source bar). The drains meet on Metal2 in the gap and no drain wire runs beside
# a source wire.

snap internal

namespace eval switch_band {

# ---- frame (um) ----
variable width     6.18

# ---- rows of the outn band ----
# A to D from the bottom: A and B share the lower drain gap, C and D the upper one. Each
# source bar holds a poly bar under it (both 0.2 tall), src_gap from its rows.
variable finger    0.75
variable drain_gap 0.21
variable src_gap   0.07
proc plan {} {
    variable finger
    variable drain_gap
    variable src_gap
    set bars [list 0.57]
    set rows {}
    set gaps {}
    foreach pair {lower upper} {
        set ya [expr {[lindex $bars end] + 0.2 + $src_gap}]
        set yb [expr {$ya + $finger + $drain_gap}]
        lappend rows $ya $yb
        lappend gaps [expr {$ya + $finger + $drain_gap / 2.0}]
        lappend bars [expr {$yb + $finger + $src_gap}]
    }
    return [list $bars $rows $gaps]
}
lassign [plan] bar_s row_y gap_y
# the turned band's lowest bar 0.18 above the highest
variable yc        [expr {[lindex $bar_s end] + 0.29}]
variable height    [expr {2 * $yc}]

# ---- straps ----
variable tail_x    {2.94 3.24}          ;# Metal2 pin at the top edge, Metal3 below
variable gp_pin    {1.49 1.79}          ;# Metal3 pins at the bottom edge
variable gn_pin    {4.39 4.69}
variable gate_x    {5.80 0.38}          ;# own and other gate straps of the outn band
variable riser_x   4.83                 ;# drain column 7, away from the tail

# ---- output buses (TopMetal1, as tall as a MIM) ----
# outn over both cells' stacks (the MSB's on the lower drain gap, the LSB's 0.175 above it)
# and over the MSB neutralisation MIM, whose bottom plate is on gp; outp turned
variable row_top   [expr {[lindex $row_y 0] + $finger}]
variable outn_y    [list [expr {$row_top - 0.74}] [expr {$row_top + 0.91}]]
variable outp_y    [list [expr {$height - [lindex $outn_y 1]}] [expr {$height - [lindex $outn_y 0]}]]
variable mim_c     [list 1.655 [expr {$row_top + 0.085}]]

variable turned    0

# ---- drawing in band coordinates ----
proc r5 {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    variable turned
    variable width
    variable yc
    if {$turned} {
        lassign [list [expr {$width - $x2}] [expr {2 * $yc - $y2}] \
                      [expr {$width - $x1}] [expr {2 * $yc - $y1}]] x1 y1 x2 y2
    }
    box values [r5 $x1] [r5 $y1] [r5 $x2] [r5 $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc contact_x {j} { return [expr {0.77 + 0.58 * $j}] }
proc poly_x {k}    { return [expr {1.06 + 0.58 * $k}] }

# one device from the kit's generator, made in a scratch cell
proc generate {kind args} {
    load switch_parts
    set before [cellname list children switch_parts]
    box values 0 0 0 0
    magic::gencell sg13g2::$kind [string map {sg13_ {} cap_ {}} $kind] {*}$args
    foreach child [cellname list children switch_parts] {
        if {[lsearch -exact $before $child] < 0} { return $child }
    }
    error "steer_switch: $kind $args not generated"
}

# a layer's extent in a generated cell, read before any band cell is edited
variable boxes {}
proc layer_box {cell layer} {
    variable boxes
    if {![dict exists $boxes "$cell $layer"]} {
        load $cell
        box values -10 -10 10 10
        select clear
        select area $layer
        dict set boxes "$cell $layer" [select bbox]
        select clear
    }
    return [dict get $boxes "$cell $layer"]
}

# a subcell whose layer extent lands on {x1 y1 x2 y2} of band coordinates; a turned band
# takes the cell's own turned twin
proc place {cell layer target name} {
    variable turned
    variable width
    variable yc
    lassign [layer_box $cell $layer] a1 b1 a2 b2
    lassign $target x1 y1 x2 y2
    if {$turned} {
        set x [expr {$width - $x2 - $a1}]
        set y [expr {2 * $yc - $y2 - $b1}]
    } else {
        set x [expr {$x1 - $a1}]
        set y [expr {$y1 - $b1}]
    }
    box values [r5 $x] [r5 $y] [r5 $x] [r5 $y]
    getcell $cell child 0 0 parent [r5 $x] [r5 $y]
    identify $name
}

# ---- vias ----
# via1 with its Metal1 pad (endcaps along x)
proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    square via1 $x $y 0.10
}

# Metal1 to a Metal3 strap
proc strap_via {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.24}] [expr {$x + 0.15}] [expr {$y + 0.24}]
    square via2 $x $y 0.10
}

# Metal2 to TopMetal1, minimum-area pads
proc stack {x y} {
    square via2 $x $y 0.10
    square metal3 $x $y 0.19
    square via3 $x $y 0.10
    square metal4 $x $y 0.19
    square via4 $x $y 0.10
    square via5 $x $y 0.31
}

# ---- a row pair: fingers k0 .. k1-1 of rows at ya (drains on top) and yb (drains below) ----
# The poly runs unbroken from the lower source bar to the upper one. Each drain column's
# Metal1 strip spans both rows' contacts and the gap between them.
proc pair {k0 k1 ya yb s_low s_high} {
    variable finger
    set x0 [expr {[contact_x $k0] - 0.15}]
    set x1 [expr {[contact_x $k1] + 0.15}]
    rect ndiff $x0 $ya $x1 [expr {$ya + $finger}]
    rect ndiff $x0 $yb $x1 [expr {$yb + $finger}]
    for {set k $k0} {$k < $k1} {incr k} {
        set x [poly_x $k]
        rect poly [expr {$x - 0.1}] [expr {$s_low + 0.1}] [expr {$x + 0.1}] [expr {$s_high + 0.1}]
    }
    set ysa [expr {$ya + 0.15}]
    set yda [expr {$ya + $finger - 0.15}]
    set ydb [expr {$yb + 0.15}]
    set ysb [expr {$yb + $finger - 0.15}]
    for {set j $k0} {$j <= $k1} {incr j} {
        set x [contact_x $j]
        set x1 [expr {$x - 0.08}]
        set x2 [expr {$x + 0.08}]
        if {$j % 2} {
            square ndiffc $x $yda 0.08
            square ndiffc $x $ydb 0.08
            rect metal1 $x1 [expr {$yda - 0.13}] $x2 [expr {$ydb + 0.13}]
        } else {
            square ndiffc $x $ysa 0.08
            square ndiffc $x $ysb 0.08
            rect metal1 $x1 [expr {$s_low + 0.1}] $x2 [expr {$ysa + 0.13}]
            rect metal1 $x1 [expr {$ysb - 0.13}] $x2 [expr {$s_high + 0.1}]
        }
    }
}

# poly bar from x0 to the own gate strap, with its contact there
proc gate_bar {x0 yb} {
    variable gate_x
    set xg [lindex $gate_x 0]
    rect poly $x0 $yb [expr {$xg + 0.15}] [expr {$yb + 0.2}]
    rect poly [expr {$xg - 0.15}] [expr {$yb - 0.05}] [expr {$xg + 0.15}] [expr {$yb + 0.25}]
    square polycont $xg [expr {$yb + 0.1}] 0.08
}

# ---- the outn band of switch_msb ----
proc band_msb {} {
    variable row_y
    variable bar_s
    variable gap_y
    variable gate_x
    variable riser_x
    variable yc
    lassign $row_y row_a row_b row_c row_d
    lassign $bar_s s0 s1 s2
    pair 0 8 $row_a $row_b $s0 $s1
    pair 0 8 $row_c $row_d $s1 $s2
    set x0 [expr {[contact_x 0] - 0.08}]
    set x1 [expr {[contact_x 8] + 0.08}]
    rect metal1 $x0 $s0 $x1 [expr {$s0 + 0.2}]
    rect metal1 $x0 $s1 $x1 [expr {$s1 + 0.2}]
    # the top source bar meets the turned band's: one bar between the bands
    rect metal1 $x0 $s2 $x1 $yc
    # gates: a contact on each bar, joined on Metal1 at the own strap
    foreach s [list $s0 $s1 $s2] { gate_bar [expr {[poly_x 0] - 0.1}] $s }
    set xg [lindex $gate_x 0]
    rect metal1 [expr {$xg - 0.11}] [expr {$s0 - 0.03}] [expr {$xg + 0.11}] [expr {$s2 + 0.23}]
    strap_via $xg [lindex $gap_y 0]
    # drains: Metal2 bars along both gaps, joined at the riser column
    foreach y $gap_y {
        for {set j 1} {$j < 8} {incr j 2} {
            set x [contact_x $j]
            rect metal1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
            square via1 $x $y 0.10
        }
        rect metal2 [expr {[contact_x 1] - 0.15}] [expr {$y - 0.105}] [expr {$riser_x + 0.155}] [expr {$y + 0.105}]
    }
    lassign $gap_y g0 g1
    rect metal2 [expr {$riser_x - 0.105}] [expr {$g0 - 0.105}] [expr {$riser_x + 0.105}] [expr {$g1 + 0.105}]
    stack $riser_x $g0
}

# ---- the outn band of switch_lsb ----
# One unit in row A (fingers 6 and 7), its drain under the stack; the neutralisation device
# above it, source and drain both on the output, its gate carried in poly to the other
# gate strap.
proc band_lsb {} {
    variable row_y
    variable bar_s
    variable gap_y
    variable gate_x
    variable riser_x
    variable neut
    variable finger
    variable turned
    variable tail_x
    lassign $row_y ya
    lassign $bar_s s0
    set xr $riser_x
    set xg [lindex $gate_x 0]
    set xo [lindex $gate_x 1]
    rect ndiff [expr {[contact_x 6] - 0.15}] $ya [expr {[contact_x 8] + 0.15}] [expr {$ya + $finger}]
    set top [expr {$ya + $finger}]
    foreach k {6 7} {
        set x [poly_x $k]
        rect poly [expr {$x - 0.1}] [expr {$s0 + 0.1}] [expr {$x + 0.1}] [expr {$top + 0.18}]
    }
    foreach j {6 8} {
        set x [contact_x $j]
        square ndiffc $x [expr {$ya + 0.15}] 0.08
        rect metal1 [expr {$x - 0.08}] [expr {$s0 + 0.1}] [expr {$x + 0.08}] [expr {$ya + 0.28}]
    }
    # source bar from the tail's via
    rect metal1 [expr {[lindex $tail_x 0] + 0.07}] $s0 [expr {[contact_x 8] + 0.08}] [expr {$s0 + 0.2}]
    gate_bar [expr {[poly_x 6] - 0.1}] $s0
    rect metal1 [expr {$xg - 0.11}] [expr {$s0 - 0.03}] [expr {$xg + 0.11}] [expr {[lindex $gap_y 0] + 0.155}]
    strap_via $xg [lindex $gap_y 0]
    # drain bar, 0.22 tall so that the via pad does not step out of it
    set yd [expr {$top - 0.15}]
    square ndiffc $xr $yd 0.08
    set bar [list [expr {$top + 0.17}] [expr {$top + 0.39}]]
    rect metal1 [expr {$xr - 0.08}] [expr {$yd - 0.13}] [expr {$xr + 0.08}] [lindex $bar 0]
    rect metal1 [expr {$xr - 0.38}] [lindex $bar 0] [expr {$xr + 0.38}] [lindex $bar 1]
    set ys [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
    via1 $xr $ys
    square metal2 $xr $ys 0.19
    stack $xr $ys
    # neutralisation device: its gate contact on top, its poly 0.13 clear of the unit's
    set oy [expr {$top + 0.72}]
    place [dict get $neut [expr {$turned ? "bot" : "top"}]] ndiffc \
        [list [expr {$xr - 0.365}] [expr {$oy - 0.195}] [expr {$xr + 0.365}] [expr {$oy - 0.035}]] xd
    foreach dx {-0.285 0.285} {
        set x [expr {$xr + $dx}]
        rect metal1 [expr {$x - 0.13}] [lindex $bar 1] [expr {$x + 0.13}] [expr {$oy - 0.195}]
    }
    rect metal1 [expr {$xr - 0.13}] [expr {$oy + 0.175}] [expr {$xr + 0.13}] [expr {$oy + 0.525}]
    set yl [expr {$oy + 0.155}]
    rect poly [expr {$xo - 0.15}] $yl $xr [expr {$yl + 0.2}]
    rect poly [expr {$xo - 0.15}] [expr {$yl - 0.05}] [expr {$xo + 0.15}] [expr {$yl + 0.25}]
    square polycont $xo [expr {$yl + 0.1}] 0.08
    rect metal1 [expr {$xo - 0.13}] [expr {$yl + 0.02}] [expr {$xo + 0.13}] [expr {$yl + 0.35}]
    strap_via $xo [expr {$yl + 0.35}]
}

# ---- pieces common to both cells ----
# tail_ys: the source bars' via places in the outn band; each is repeated turned
proc frame {tail_ys} {
    variable width
    variable height
    variable yc
    variable tail_x
    variable gp_pin
    variable gn_pin
    variable gate_x
    variable outp_y
    variable outn_y
    # vss rail on a substrate tap
    rect metal1 0 0 $width 0.20
    rect metal1 0.60 0 [expr {$width - 0.60}] 0.35
    rect psd 0.60 0.11 [expr {$width - 0.60}] 0.43
    rect psc 0.70 0.19 [expr {$width - 0.70}] 0.35
    # gate pins, jogged out to straps at the cell's sides that run the full height, so
    # that each band has a strap of either gate beside it. The jogs keep 0.25 clear of
    # the bottom edge, where the driver's other straps end.
    lassign $gate_x xn xp
    lassign $gp_pin a b
    rect metal3 $a 0 $b 0.55
    rect metal3 [expr {$xp - 0.15}] 0.25 $b 0.55
    lassign $gn_pin a b
    rect metal3 $a 0 $b 0.55
    rect metal3 $a 0.25 [expr {$xn + 0.15}] 0.55
    foreach x [list $xp $xn] {
        rect metal3 [expr {$x - 0.105}] 0.25 [expr {$x + 0.105}] [expr {$height - 0.25}]
    }
    # tail: Metal3 down the centre source column, the Metal2 pin grown from the top via
    # stack
    lassign $tail_x a b
    set xt [expr {($a + $b) / 2.0}]
    set y0 [lindex $tail_ys 0]
    rect metal2 $a [expr {2 * $yc - $y0}] $b $height
    rect metal3 [expr {$xt - 0.105}] [expr {$y0 - 0.19}] [expr {$xt + 0.105}] [expr {2 * $yc - $y0 + 0.19}]
    foreach y $tail_ys {
        foreach y1 [lsort -unique [list $y [expr {2 * $yc - $y}]]] {
            via1 $xt $y1
            square metal2 $xt $y1 0.19
            square via2 $xt $y1 0.10
        }
    }
    # buses
    rect metal6 0 [lindex $outn_y 0] $width [lindex $outn_y 1]
    rect metal6 0 [lindex $outp_y 0] $width [lindex $outp_y 1]
}

# ---- devices ----
variable neut [dict create \
    top [generate sg13_lv_nmos w 0.23 l 0.13 nf 1 guard 0 topc 1 botc 0 \
         viasrc 0 viadrn 0 viagate 0 doports 0] \
    bot [generate sg13_lv_nmos w 0.23 l 0.13 nf 1 guard 0 topc 0 botc 1 \
         viasrc 0 viadrn 0 viagate 0 doports 0]]
# The generator stops at 2 um; its own lower bound is lifted to draw the schematic's
# 1.65 um (the kit's rules allow 1.14 um).
variable mim [generate cap_cmim w 1.65 l 1.65 wmin 1.65 lmin 1.65]
foreach cell [dict values $neut] { layer_box $cell ndiffc }
layer_box $mim metal5

# ---- switch_msb ----
proc draw_msb {} {
    variable turned
    variable mim
    variable mim_c
    variable gate_x
    variable bar_s
    variable yc
    load switch_msb
    set turned 0
    frame [list [expr {[lindex $bar_s 0] + 0.1}] [expr {[lindex $bar_s 1] + 0.1}] $yc]
    foreach turned {0 1} {
        band_msb
        lassign $mim_c x y
        place $mim metal5 [list [expr {$x - 1.425}] [expr {$y - 1.425}] [expr {$x + 1.425}] [expr {$y + 1.425}]] \
            [expr {$turned ? "xcn" : "xcp"}]
        # bottom plate down to the other gate strap
        set xo [lindex $gate_x 1]
        foreach dy {-0.6 0.6} {
            set y1 [expr {$y + $dy}]
            square via3 $xo $y1 0.10
            square metal4 $xo $y1 0.19
            square via4 $xo $y1 0.10
        }
    }
    set turned 0
}

# ---- switch_lsb ----
proc draw_lsb {} {
    variable turned
    variable bar_s
    load switch_lsb
    set turned 0
    frame [list [expr {[lindex $bar_s 0] + 0.1}]]
    foreach turned {0 1} { band_lsb }
    set turned 0
}

draw_msb
draw_lsb

}
