# ==============================================================================
# steer_switch.tcl: switch band cells of the steering row
# ==============================================================================
# Sourced into a Magic session, it leaves switch_msb and switch_lsb in memory.
# Both cells are point-symmetric about (3.09, 6.58) with outp and outn swapped. Every
# shape of the outp side (rows, drain straps, riser, via stacks, MIM) is the outn side's
# turned by 180 degrees, so both outputs see the same wiring.

snap internal

namespace eval switch_band {

# ---- frame (um) ----
variable width   6.18
variable height  13.00
variable xc      3.09
variable yc      6.58           ;# centre of the row stack, the point of symmetry

# ---- output buses (TopMetal1) ----
# 4 mA a bus at a conservative 1 mA/um of TopMetal1 (4.0 um wide), 1.64 um apart about yc
variable outp_y  {1.76 5.76}
variable outn_y  {7.40 11.40}

# ---- devices ----
variable diff_h  0.75           ;# finger width
variable pitch   0.58           ;# gate pitch of the generator at l = 0.2
# MSB rows: side, gate-contact edge, diffusion bottom. 4 rows a side of 4 units (nf = 8),
# ordered n p p n p n n p: each side's centroid is yc, and the order maps onto itself
# turned by 180 degrees with the sides swapped. Rows face source to source (0.60 apart)
# or gate to gate (0.92 apart).
variable msb_rows {
    {n bot  1.00}
    {p top  2.35}
    {p bot  4.02}
    {n top  5.37}
    {p bot  7.04}
    {n top  8.39}
    {n bot 10.06}
    {p top 11.41}
}
# LSB: one unit a side in the two middle rows
variable lsb_rows {
    {n top  5.37}
    {p bot  7.04}
}

# ---- vertical straps ----
variable gp_x    {1.49 1.79}    ;# Metal4, entering at the bottom edge
variable gn_x    {4.39 4.69}
variable tail_x  {2.94 3.24}    ;# Metal3, Metal2 pin at the top edge
variable riser_x {p 0.63 n 5.55}    ;# drain risers on Metal3 (centres)
# TopVia1 stacks from each riser into its own bus, at the drain straps of the rows under it
variable stack_y {p {2.725 4.395} n {8.765 10.435}}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc place {def x y {name {}}} {
    box values $x $y $x $y
    getcell $def
    if {$name ne ""} { identify $name }
}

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

# via stack from Metal1 to Metal4 at (x, y), onto a gate strap
proc gate_stack {x y} {
    rect metal2 [expr {$x - 0.30}] [expr {$y - 0.15}] [expr {$x + 0.30}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.30}] [expr {$y - 0.15}] [expr {$x + 0.30}] [expr {$y + 0.15}]
    foreach via {via1 via2 via3} {
        rect $via [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    }
}

# ---- one row: nf fingers centred on xc ----
# Fingers of gate-top rows (generator topc) have their sources joined below the
# diffusion, gate-bottom rows (botc) above. Source bars lie between two rows, 0.13 clear
# of each diffusion; the gate bar lies over the poly contacts.
proc row {name defs nf side gate yb} {
    variable xc
    variable diff_h
    variable pitch
    variable riser_x
    set half [expr {0.15 + $pitch * $nf / 2.0}]
    if {$gate eq "top"} {
        place [dict get $defs top] [expr {$xc - $half}] [expr {$yb - 0.18}] $name
        set bar [list [expr {$yb - 0.47}] [expr {$yb - 0.13}]]
        set gbar [list [expr {$yb + $diff_h + 0.12}] [expr {$yb + $diff_h + 0.36}]]
        set ext [list [lindex $bar 0] [expr {$yb + 0.10}]]
    } else {
        place [dict get $defs bot] [expr {$xc - $half}] [expr {$yb - 0.37}] $name
        set bar [list [expr {$yb + $diff_h + 0.13}] [expr {$yb + $diff_h + 0.47}]]
        set gbar [list [expr {$yb - 0.36}] [expr {$yb - 0.12}]]
        set ext [list [expr {$yb + $diff_h - 0.10}] [lindex $bar 1]]
    }
    set ydrain [expr {$yb + $diff_h / 2.0}]
    # source bar, strips into it, tail tap at the centre
    lassign $bar b0 b1
    rect metal1 [expr {$xc - $half + 0.02}] $b0 [expr {$xc + $half - 0.02}] $b1
    for {set k 0} {$k <= $nf} {incr k 2} {
        set s [expr {$xc + ($k - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$s - 0.13}] [lindex $ext 0] [expr {$s + 0.13}] [lindex $ext 1]
    }
    set ybar [expr {($b0 + $b1) / 2.0}]
    rect metal2 [expr {$xc - 0.30}] [expr {$ybar - 0.15}] [expr {$xc + 0.30}] [expr {$ybar + 0.15}]
    rect via1 [expr {$xc - 0.10}] [expr {$ybar - 0.10}] [expr {$xc + 0.10}] [expr {$ybar + 0.10}]
    rect via2 [expr {$xc - 0.10}] [expr {$ybar - 0.10}] [expr {$xc + 0.10}] [expr {$ybar + 0.10}]
    # drains onto a Metal2 strap out to the own side's riser
    set first [expr {$xc + (1 - $nf / 2.0) * $pitch}]
    set last [expr {$xc + ($nf / 2.0 - 1) * $pitch}]
    set xr [dict get $riser_x $side]
    if {$side eq "p"} {
        rect metal2 [expr {$xr - 0.15}] [expr {$ydrain - 0.15}] [expr {$last + 0.13}] [expr {$ydrain + 0.15}]
    } else {
        rect metal2 [expr {$first - 0.13}] [expr {$ydrain - 0.15}] [expr {$xr + 0.15}] [expr {$ydrain + 0.15}]
    }
    for {set k 1} {$k < $nf} {incr k 2} {
        set d [expr {$xc + ($k - $nf / 2.0) * $pitch}]
        rect via1 [expr {$d - 0.10}] [expr {$ydrain - 0.10}] [expr {$d + 0.10}] [expr {$ydrain + 0.10}]
    }
    rect via2 [expr {$xr - 0.10}] [expr {$ydrain - 0.10}] [expr {$xr + 0.10}] [expr {$ydrain + 0.10}]
    return [list $ybar $gbar $ydrain]
}

# ---- pieces common to both cells ----
proc frame {} {
    variable width
    variable height
    variable gp_x
    variable gn_x
    variable outp_y
    variable outn_y
    # vss rail on a substrate tap
    rect metal1 0 0 $width 0.20
    rect metal1 0.30 0 [expr {$width - 0.30}] 0.40
    rect psd 0.30 0.11 [expr {$width - 0.30}] 0.43
    rect psc 0.40 0.19 [expr {$width - 0.40}] 0.35
    # gate straps from the bottom edge, the full height so that both buses see them alike
    set top [expr {$height - 0.15}]
    rect metal4 [lindex $gp_x 0] 0 [lindex $gp_x 1] $top
    rect metal4 [lindex $gn_x 0] 0 [lindex $gn_x 1] $top
    # buses
    rect metal6 0 [lindex $outp_y 0] $width [lindex $outp_y 1]
    rect metal6 0 [lindex $outn_y 0] $width [lindex $outn_y 1]
}

# risers from the lowest to the highest drain strap or stack of each side, and their
# TopVia1 stacks (0.62 via areas, 0.42 inside the bus)
proc risers {ydrains} {
    variable riser_x
    variable stack_y
    foreach side {p n} {
        set x [dict get $riser_x $side]
        set ys [concat [dict get $stack_y $side] [dict get $ydrains $side]]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
        rect metal3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
        foreach y [dict get $stack_y $side] {
            rect metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
            rect via3 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
            rect via4 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        }
    }
}

# tail strap to the Metal2 pin at the top edge, as far below yc as above it, so that it
# crosses both buses alike
proc tail {} {
    variable tail_x
    variable height
    variable yc
    lassign $tail_x x0 x1
    rect metal3 $x0 [expr {2 * $yc - $height + 0.15}] $x1 [expr {$height - 0.15}]
    rect metal2 $x0 [expr {$height - 0.55}] $x1 $height
    rect via2 [expr {$x0 + 0.05}] [expr {$height - 0.45}] [expr {$x1 - 0.05}] [expr {$height - 0.25}]
}

# a gate bar per row, joined across a gate-to-gate gap of one side, and its stack
proc gates {rows results x0 x1} {
    variable gp_x
    variable gn_x
    set stacks {}
    set previous {}
    foreach r $rows res $results {
        lassign $r side gate yb
        lassign [lindex $res 1] g0 g1
        rect metal1 $x0 $g0 $x1 $g1
        if {$gate eq "bot" && [llength $previous] && [lindex $previous 0] eq $side} {
            set g0 [lindex $previous 1]
            rect metal1 $x0 $g0 $x1 $g1
            set stacks [lreplace $stacks end end]
        }
        set strap [expr {$side eq "p" ? $gp_x : $gn_x}]
        set xg [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}]
        lappend stacks [list $xg [expr {($g0 + $g1) / 2.0}]]
        set previous [expr {$gate eq "top" ? [list $side $g0] : {}}]
    }
    foreach s $stacks { gate_stack {*}$s }
}

# ---- devices ----
variable unit8 [dict create \
    top [generate sg13_lv_nmos w 0.75 l 0.2 nf 8 guard 0 topc 1 botc 0 \
         viasrc 0 viadrn 0 viagate 0 doports 0] \
    bot [generate sg13_lv_nmos w 0.75 l 0.2 nf 8 guard 0 topc 0 botc 1 \
         viasrc 0 viadrn 0 viagate 0 doports 0]]
variable unit2 [dict create \
    top [generate sg13_lv_nmos w 0.75 l 0.2 nf 2 guard 0 topc 1 botc 0 \
         viasrc 0 viadrn 0 viagate 0 doports 0] \
    bot [generate sg13_lv_nmos w 0.75 l 0.2 nf 2 guard 0 topc 0 botc 1 \
         viasrc 0 viadrn 0 viagate 0 doports 0]]
variable neut [dict create \
    top [generate sg13_lv_nmos w 0.23 l 0.13 nf 1 guard 0 topc 1 botc 0 \
         viasrc 0 viadrn 0 viagate 0 doports 0] \
    bot [generate sg13_lv_nmos w 0.23 l 0.13 nf 1 guard 0 topc 0 botc 1 \
         viasrc 0 viadrn 0 viagate 0 doports 0]]
# The generator stops at 2 um; its own lower bound is lifted to draw the schematic's
# 1.65 um (the kit's rules allow 1.14 um).
variable mim [generate cap_cmim w 1.65 l 1.65 wmin 1.65 lmin 1.65]

# ---- switch_msb ----
proc draw_msb {} {
    variable msb_rows
    variable unit8
    variable mim
    load switch_msb
    frame
    set results {}
    set ydrains {p {} n {}}
    set k 0
    foreach r $msb_rows {
        set res [row xm$k $unit8 8 {*}$r]
        lappend results $res
        dict lappend ydrains [lindex $r 0] [lindex $res 2]
        incr k
    }
    gates $msb_rows $results 0.93 5.25
    risers $ydrains
    tail
    # neutralisation MIMs, top plates under the opposite bus and bottom plates on the
    # gate straps: xcp (outn, gp) upper left, xcn (outp, gn) lower right
    place $mim 0.13 7.975 xcp
    place $mim 3.20 2.335 xcn
    foreach {x y} {1.54 8.075  1.54 10.325  4.44 2.435  4.44 4.685} {
        rect via4 $x $y [expr {$x + 0.20}] [expr {$y + 0.40}]
    }
}

# ---- switch_lsb ----
proc draw_lsb {} {
    variable lsb_rows
    variable unit2
    variable neut
    load switch_lsb
    frame
    set results {}
    set ydrains {p {} n {}}
    foreach r $lsb_rows name {xmn xmp} {
        set res [row $name $unit2 2 {*}$r]
        lappend results $res
        dict lappend ydrains [lindex $r 0] [lindex $res 2]
    }
    # gate bars out to the own strap
    lassign [lindex $results 0 1] g0 g1
    rect metal1 2.67 $g0 4.74 $g1
    gate_stack 4.54 [expr {($g0 + $g1) / 2.0}]
    lassign [lindex $results 1 1] g0 g1
    rect metal1 1.44 $g0 3.51 $g1
    gate_stack 1.64 [expr {($g0 + $g1) / 2.0}]
    risers $ydrains
    tail
    # neutralisation devices, source and drain bridged on Metal1 under the gate and
    # strapped to the opposite riser at its stack: xdp (gp, outn) upper left, xdn (gn,
    # outp) lower right
    place [dict get $neut top] [expr {1.64 - 0.435}] [expr {8.97 - 0.18}] xdp
    rect metal1 1.225 8.615 2.055 9.165
    rect via1 1.54 8.665 1.74 8.865
    rect metal2 1.49 8.615 5.70 8.915
    rect via2 5.45 8.665 5.65 8.865
    rect metal1 1.41 9.355 1.87 9.575
    gate_stack 1.64 9.465
    place [dict get $neut bot] [expr {4.54 - 0.435}] [expr {3.96 - 0.405}] xdn
    rect metal1 4.125 3.995 4.955 4.545
    rect via1 4.44 4.295 4.64 4.495
    rect metal2 0.48 4.245 4.69 4.545
    rect via2 0.53 4.295 0.73 4.495
    rect metal1 4.31 3.585 4.77 3.805
    gate_stack 4.54 3.695
}

draw_msb
draw_lsb

}
