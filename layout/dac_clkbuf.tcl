# ==============================================================================
# dac_clkbuf.tcl: clock buffer of the steering row, drawn in Magic
# ==============================================================================
# Four NMOS/PMOS row pairs, bottom to top, each pair sharing a rail with its neighbour:
#   vss | x2 half | avdd | x4, x3 half | vss | x1, x3 half | avdd | x2 half | vss
# x2's halves take the outer rows so that ck and ckb both rise from the lower half of the
# cell to the top edge, on 22 and 18 um of Metal3. Each row is drawn in its own frame
# (local y up from its vss side) and flipped into place. Sources go to the rails on Metal1,
# drains rise on Metal2 columns to a Metal2 bar over the PMOS row, and the gates share a
# Metal1 bar in the band between the rows. Nets between rows run on vertical Metal3
# tracks; nothing is drawn above Metal3. The cell stays in memory, its pins in the list
# clkbuf_pins (layer and box in the cell's own um).

namespace eval clkbuf {
    variable W      12.36               ;# the row's slot
    variable H      26.86
    variable pitch  0.51                ;# finger pitch of the kit's generator

    # ---- local frame of a row ----
    variable yn0    0.75                ;# NMOS diffusion, 2 um
    variable yn1    2.75
    variable yp0    3.37                ;# PMOS diffusion, 3 um (0.62 um band for the gates)
    variable yp1    6.37
    variable ybar   {4.57 5.17}         ;# drain bar over the PMOS row
    variable ylow   {0.90 1.40}         ;# x3's combs, over the NMOS and the PMOS row
    variable yhigh  {5.60 6.10}
    variable yrail  {0.50 6.60}         ;# Metal1 reach into the vss and avdd rails

    # row: origin, direction of local y
    variable rows {
        1 {0.00   1}
        2 {13.70 -1}
        3 {13.16  1}
        4 {26.86 -1}
    }
    # stage part: row, fingers, left edge of the diffusion. x3 is split over the middle
    # rows: with its gate contacts it does not fit beside a 16-finger stage in one row.
    # The PMOS diffusion keeps 0.31 um of well inside the slot (NW.c).
    variable parts {
        x2a {1 18 1.44}
        x2b {4 18 1.44}
        x4  {2 16 3.59}
        x1  {3 16 3.59}
        x3b {2  3 1.51}
        x3a {3  3 1.51}
    }
    # vertical Metal3 tracks; ck and ckb narrow to their pins in the top 1 um
    variable tracks {
        clk  {1.80 2.20}
        clkd {2.70 3.10}
        ck   {4.20 6.20}
        ckb  {6.80 7.80}
        ckm  {8.58 8.88}
    }
    variable windows {
        ck   {5.00 5.60}
        ckb  {6.80 7.40}
    }
    # rails: net, Metal1 y range, tap diffusion y range (taps 0.24 um in from the
    # edges, NW.e)
    variable rails {
        vss  {0.00  0.62}  {0.12  0.42}
        avdd {6.50  7.20}  {6.70  7.00}
        vss  {13.08 13.78} {13.28 13.58}
        avdd {19.66 20.36} {19.86 20.16}
        vss  {26.24 26.86} {26.44 26.74}
    }
    variable wells {{3.06 10.64} {16.22 23.80}}
    # supply straps on Metal2 joining the rails of a net
    variable straps {
        vss  {0.11 0.37}
        avdd {11.94 12.20}
    }
}

# ---- helpers ----
proc clkbuf::rect {layer x1 y1 x2 y2} {
    box values [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
               [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]
    paint $layer
}
proc clkbuf::row_y {row ly} {
    variable rows
    lassign [dict get $rows $row] origin dir
    return [expr {$origin + $dir * $ly}]
}
# a rectangle in a row's local frame
proc clkbuf::lrect {row layer x1 ly1 x2 ly2} {
    rect $layer $x1 [row_y $row $ly1] $x2 [row_y $row $ly2]
}
proc clkbuf::part {name} {
    variable parts
    return [dict get $parts $name]
}
proc clkbuf::sd_x {name k} {
    variable pitch
    return [expr {[lindex [part $name] 2] + 0.15 + $pitch * $k}]
}
proc clkbuf::gate_x {name k} {
    return [expr {[sd_x $name $k] + 0.255}]
}
proc clkbuf::track {net} {
    variable tracks
    return [dict get $tracks $net]
}
proc clkbuf::new_child {before after} {
    foreach c $after { if {[lsearch -exact $before $c] < 0} { return $c } }
    error "dac_clkbuf: the generator made no new cell"
}

# ---- devices ----
# one generated cell for each type and finger count, placed by its centre (topc 0 botc 0:
# symmetric, so a flipped row takes the same cell)
proc clkbuf::devices {} {
    variable parts
    variable yn0
    variable yn1
    variable yp0
    variable yp1
    set def {}
    dict for {name p} $parts {
        lassign $p row nf x0
        foreach {type w suffix yc} [list sg13_lv_nmos 2 n [expr {($yn0 + $yn1) / 2.0}] \
                                         sg13_lv_pmos 3 p [expr {($yp0 + $yp1) / 2.0}]] {
            if {![dict exists $def $type,$nf]} {
                load dac_clkbuf_parts
                set before [cellname list children dac_clkbuf_parts]
                box values 0 0 0 0
                magic::gencell sg13g2::$type ${type}_$nf w $w l 0.13 nf $nf guard 0 topc 0 botc 0 \
                    viasrc 0 viadrn 0 viagate 0 doports 0
                set cell [new_child $before [cellname list children dac_clkbuf_parts]]
                dict set def $type,$nf $cell
                # the cell's own nwell would pass the slot's edge; the wells are drawn
                # full width here
                if {$type eq "sg13_lv_pmos"} {
                    load $cell
                    box values -10 -10 10 10
                    erase nwell
                }
            }
            load dac_clkbuf
            set xc [format %.3f [expr {$x0 + 0.15 + $nf * 0.255}]]
            set y [format %.3f [row_y $row $yc]]
            box values $xc $y $xc $y
            getcell [dict get $def $type,$nf] child 0 0
            identify $name$suffix
        }
    }
}

# ---- stripes ----
# an NMOS and PMOS contact pair on a Metal2 column, between local y a and b
proc clkbuf::column {row x a b} {
    variable yn1
    variable yp0
    lrect $row metal2 [expr {$x - 0.13}] $a [expr {$x + 0.13}] $b
    lrect $row via1 [expr {$x - 0.10}] [expr {$a + 0.08}] [expr {$x + 0.10}] [expr {$yn1 - 0.15}]
    lrect $row via1 [expr {$x - 0.10}] [expr {$yp0 + 0.15}] [expr {$x + 0.10}] [expr {$b - 0.08}]
}
# Metal3 track down to a gate bar
proc clkbuf::stack {row x} {
    variable yn1
    lrect $row metal2 [expr {$x - 0.13}] [expr {$yn1 - 0.05}] [expr {$x + 0.13}] [expr {$yn1 + 0.55}]
    lrect $row via1 [expr {$x - 0.10}] [expr {$yn1 + 0.15}] [expr {$x + 0.10}] [expr {$yn1 + 0.35}]
    lrect $row via2 [expr {$x - 0.10}] [expr {$yn1 + 0.15}] [expr {$x + 0.10}] [expr {$yn1 + 0.35}]
}
# via2 from a Metal3 track into a Metal2 bar (local y range)
proc clkbuf::tap {row net a b} {
    lassign [track $net] x1 x2
    lrect $row via2 [expr {$x1 + 0.05}] [expr {$a + 0.05}] [expr {$x2 - 0.05}] [expr {$b - 0.05}]
}

# ---- inverter ----
# sources to the rails, drains on columns to the drain bar, gates on a Metal1 bar from
# bar_x (or the first gate) to the last gate
proc clkbuf::inverter {name bar_x} {
    variable yn0
    variable yn1
    variable yp0
    variable yp1
    variable ybar
    variable yrail
    lassign [part $name] row nf
    for {set k 0} {$k <= $nf} {incr k} {
        set x [sd_x $name $k]
        if {$k % 2 == 0} {
            lrect $row metal1 [expr {$x - 0.13}] [lindex $yrail 0] [expr {$x + 0.13}] [expr {$yn0 + 0.10}]
            lrect $row metal1 [expr {$x - 0.13}] [expr {$yp1 - 0.10}] [expr {$x + 0.13}] [lindex $yrail 1]
        } else {
            column $row $x [expr {$yn0 + 0.07}] [expr {$yp1 - 0.07}]
        }
    }
    lrect $row metal2 [expr {[sd_x $name 1] - 0.13}] [lindex $ybar 0] \
                      [expr {[sd_x $name [expr {$nf - 1}]] + 0.13}] [lindex $ybar 1]

    # poly straight through the band, contacted next to the NMOS row
    for {set k 0} {$k < $nf} {incr k} {
        set x [gate_x $name $k]
        lrect $row poly [expr {$x - 0.065}] $yn1 [expr {$x + 0.065}] $yp0
        lrect $row poly [expr {$x - 0.15}] [expr {$yn1 + 0.07}] [expr {$x + 0.15}] [expr {$yn1 + 0.37}]
        lrect $row polycont [expr {$x - 0.08}] [expr {$yn1 + 0.14}] [expr {$x + 0.08}] [expr {$yn1 + 0.30}]
    }
    if {$bar_x eq ""} { set bar_x [expr {[gate_x $name 0] - 0.13}] }
    lrect $row metal1 $bar_x [expr {$yn1 + 0.12}] \
                      [expr {[gate_x $name [expr {$nf - 1}]] + 0.13}] [expr {$yn1 + 0.38}]
}

# ---- transmission gate ----
# nets: the net of stripe 0, then of stripe 1. Every stripe is a column; the first net
# is combed by a Metal2 bar low over the NMOS row, the second by one high over the PMOS
# row, each column stopping short of the other net's bar. The gates leave the band on two
# poly bars to contacts left of the diffusion: NMOS up to avdd on Metal1, PMOS down to vss
# on Metal2.
proc clkbuf::tgate {name nets} {
    variable yn0
    variable yn1
    variable yp0
    variable yp1
    variable ylow
    variable yhigh
    variable yrail
    lassign [part $name] row nf x0
    for {set k 0} {$k <= $nf} {incr k} {
        set x [sd_x $name $k]
        if {$k % 2 == 0} {
            column $row $x [expr {$yn0 + 0.07}] [expr {[lindex $yhigh 0] - 0.25}]
        } else {
            column $row $x [expr {[lindex $ylow 1] + 0.25}] [expr {$yp1 - 0.07}]
        }
    }
    set xa [expr {[sd_x $name 0] - 0.13}]
    set xb [expr {[sd_x $name $nf] + 0.13}]
    lrect $row metal2 $xa [lindex $ylow 0] $xb [lindex $ylow 1]
    lrect $row metal2 $xa [lindex $yhigh 0] $xb [lindex $yhigh 1]
    tap $row [lindex $nets 0] {*}$ylow
    tap $row [lindex $nets 1] {*}$yhigh

    set xs $x0
    set xg [expr {[gate_x $name [expr {$nf - 1}]] + 0.065}]
    # NMOS gates to avdd
    lrect $row poly [expr {$xs - 0.94}] [expr {$yn1 + 0.08}] $xg [expr {$yn1 + 0.21}]
    lrect $row poly [expr {$xs - 0.94}] [expr {$yn1 - 0.09}] [expr {$xs - 0.64}] [expr {$yn1 + 0.21}]
    lrect $row polycont [expr {$xs - 0.87}] [expr {$yn1 - 0.02}] [expr {$xs - 0.71}] [expr {$yn1 + 0.14}]
    lrect $row metal1 [expr {$xs - 0.92}] [expr {$yn1 - 0.07}] [expr {$xs - 0.66}] [lindex $yrail 1]
    # PMOS gates to vss
    lrect $row poly [expr {$xs - 0.48}] [expr {$yp0 - 0.21}] $xg [expr {$yp0 - 0.08}]
    lrect $row poly [expr {$xs - 0.48}] [expr {$yp0 - 0.21}] [expr {$xs - 0.18}] [expr {$yp0 + 0.09}]
    lrect $row polycont [expr {$xs - 0.41}] [expr {$yp0 - 0.14}] [expr {$xs - 0.25}] [expr {$yp0 + 0.02}]
    lrect $row metal1 [expr {$xs - 0.46}] [expr {$yp0 - 0.22}] [expr {$xs - 0.20}] [expr {$yp0 + 0.14}]
    lrect $row via1 [expr {$xs - 0.43}] [expr {$yp0 - 0.15}] [expr {$xs - 0.23}] [expr {$yp0 + 0.07}]
    lrect $row metal2 [expr {$xs - 0.46}] 0.17 [expr {$xs - 0.20}] [expr {$yp0 + 0.14}]
    lrect $row via1 [expr {$xs - 0.43}] 0.25 [expr {$xs - 0.23}] 0.50
}

proc clkbuf::draw {} {
    variable windows
    variable W
    variable H
    variable yn1
    variable ybar
    variable ylow
    variable yhigh
    variable rails
    variable wells
    variable straps

    devices

    # ---- rails ----
    # full-width Metal1 on a tap row. The taps' contacts stop short of the supply straps'
    # via1 and of x3's vss drop, which land on the rails.
    foreach {net m1 tap} $rails {
        rect metal1 0 [lindex $m1 0] $W [lindex $m1 1]
        lassign $tap t1 t2
        if {$net eq "vss"} {
            rect psd 0.24 $t1 [expr {$W - 0.24}] $t2
            rect psc 1.55 [expr {$t1 + 0.07}] 11.70 [expr {$t2 - 0.07}]
        } else {
            rect nsd 0.24 $t1 [expr {$W - 0.24}] $t2
            rect nsc 1.55 [expr {$t1 + 0.07}] 11.70 [expr {$t2 - 0.07}]
        }
    }
    foreach well $wells { rect nwell 0 [lindex $well 0] $W [lindex $well 1] }
    foreach {net xs} $straps {
        lassign $xs x1 x2
        rect metal2 $x1 0.15 $x2 [expr {$H - 0.15}]
        foreach {n m1 tap} $rails {
            if {$n ne $net} { continue }
            lassign $m1 y1 y2
            set xc [expr {($x1 + $x2) / 2.0}]
            rect via1 [expr {$xc - 0.10}] [expr {max($y1, 0.15) + 0.10}] [expr {$xc + 0.10}] [expr {min($y2, $H - 0.15) - 0.10}]
        }
    }

    # ---- stages ----
    # x1 and x4 take their gate from the transmission gate's stripe beside them (clk and
    # clkd), through a via1 on the gate bar
    inverter x2a {}
    inverter x2b {}
    set x_join [sd_x x3a 3]
    inverter x1 [expr {$x_join - 0.16}]
    inverter x4 [expr {$x_join - 0.16}]
    tgate x3a {clkd clk}
    tgate x3b {clk clkd}
    foreach row {2 3} {
        lrect $row via1 [expr {$x_join - 0.10}] [expr {$yn1 + 0.15}] [expr {$x_join + 0.10}] [expr {$yn1 + 0.35}]
    }

    # ---- Metal3 tracks ----
    # ckm from x1's drain bar down and up to the stacks on the x2 gate bars; ck and ckb
    # from their drain bars through the top edge; clk in along the bottom edge
    lassign [track ckm] a b
    set x_ckm [expr {($a + $b) / 2.0}]
    stack 1 $x_ckm
    stack 4 $x_ckm
    tap 3 ckm {*}$ybar
    rect metal3 $a [row_y 1 [expr {$yn1 - 0.05}]] $b [row_y 4 [expr {$yn1 - 0.05}]]

    tap 1 ck {*}$ybar
    tap 4 ck {*}$ybar
    tap 2 ckb {*}$ybar
    foreach {net start} [list ck [row_y 1 [lindex $ybar 0]] ckb [row_y 2 [lindex $ybar 1]]] {
        lassign [track $net] a b
        rect metal3 $a $start $b [expr {$H - 1.0}]
        lassign [dict get $windows $net] a b
        rect metal3 $a [expr {$H - 1.0}] $b $H
        set pin($net) [list metal3 $a [expr {$H - 0.30}] $b $H]
    }

    lassign [track clkd] a b
    rect metal3 $a [row_y 2 [lindex $yhigh 1]] $b [row_y 3 [lindex $ylow 1]]

    # clk: the pin at the centre of the bottom edge, a jog clear of the edge to its track
    lassign [track clk] a b
    set xp [expr {$W / 2.0}]
    rect metal3 $a 0.30 $b [row_y 3 [lindex $yhigh 1]]
    rect metal3 $a 0.30 [expr {$xp + 0.30}] 0.70
    rect metal3 [expr {$xp - 0.30}] 0 [expr {$xp + 0.30}] 0.70
    set pin(clk) [list metal3 [expr {$xp - 0.30}] 0 [expr {$xp + 0.30}] 0.30]

    # ---- ports, in the schematic's order ----
    set pin(avdd) [list metal1 0 6.50 0.60 7.20]
    set pin(vss) [list metal1 0 0 0.60 0.62]
    set pins {}
    set n 1
    foreach name {clk ck ckb avdd vss} {
        lassign $pin($name) layer x1 y1 x2 y2
        box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
        label $name c $layer
        port make $n
        incr n
        lappend pins $name [list $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 1000) / 1000.0}}]]
    }
    return $pins
}

set clkbuf_pins [clkbuf::draw]
