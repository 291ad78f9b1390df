# ==============================================================================
# dac_clkbuf.tcl: clock buffer under the steering row, drawn in Magic
# ==============================================================================
# One NMOS row over the vss rail and one PMOS row under the avdd rail, each inverter's
# fingers on shared poly with their contacts in the band between the rows. Left to right:
# x2 (ck), x1, x3 (the always-on gate), x4 (ckb). Drains rise on Metal2 columns; stage
# nets run on Metal3; ck and ckb leave the top edge on Metal4 at mirror places about the
# cell's centre. Nothing is drawn above Metal4, so the data straps can cross on Metal5.
# The cell is drawn in memory only; its pins, by name, are in the list clkbuf_pins
# (layer and box in the cell's own um).

namespace eval clkbuf {
    variable yn0 0.75                   ;# NMOS diffusion, 2 um
    variable yn1 2.75
    variable yp0 3.37                   ;# PMOS diffusion, 3 um (0.62 um band for the gates)
    variable yp1 6.37
    variable H 7.24                     ;# well top
    variable W 33.20                    ;# ck and ckb mirror about W/2
    variable pitch 0.51                 ;# finger pitch of the kit's generator
    # stage: nf, left edge of the diffusion
    variable stage [dict create x2 {24 0.31} x1 {12 13.15} x3 {5 19.87} x4 {10 23.92}]
}

proc clkbuf::rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}
# centre of diffusion stripe k and of gate k
proc clkbuf::sd_x {name k} {
    variable stage
    variable pitch
    return [expr {[lindex [dict get $stage $name] 1] + 0.15 + $pitch * $k}]
}
proc clkbuf::gate_x {name k} {
    return [expr {[sd_x $name $k] + 0.255}]
}
proc clkbuf::nf {name} {
    variable stage
    return [lindex [dict get $stage $name] 0]
}
proc clkbuf::new_child {before after} {
    foreach c $after { if {[lsearch -exact $before $c] < 0} { return $c } }
    error "dac_clkbuf: the generator made no new cell"
}

# ---- stripes and stacks ----
# drains, and both sides of x3, on Metal2 columns from the NMOS stripe to the PMOS stripe
proc clkbuf::column {x} {
    variable yn0
    variable yn1
    variable yp0
    variable yp1
    rect metal2 [expr {$x - 0.13}] [expr {$yn0 + 0.07}] [expr {$x + 0.13}] [expr {$yp1 - 0.07}]
    rect via1 [expr {$x - 0.10}] [expr {$yn0 + 0.15}] [expr {$x + 0.10}] [expr {$yn1 - 0.15}]
    rect via1 [expr {$x - 0.10}] [expr {$yp0 + 0.15}] [expr {$x + 0.10}] [expr {$yp1 - 0.15}]
}
# Metal3 down to a stage's gate bar
proc clkbuf::stack {x} {
    variable yn1
    rect metal2 [expr {$x - 0.13}] [expr {$yn1 - 0.05}] [expr {$x + 0.13}] [expr {$yn1 + 0.55}]
    rect via1 [expr {$x - 0.10}] [expr {$yn1 + 0.15}] [expr {$x + 0.10}] [expr {$yn1 + 0.35}]
    rect via2 [expr {$x - 0.10}] [expr {$yn1 + 0.15}] [expr {$x + 0.10}] [expr {$yn1 + 0.35}]
}
proc clkbuf::tap {x y1 y2} {
    rect via2 [expr {$x - 0.10}] $y1 [expr {$x + 0.10}] $y2
}

proc clkbuf::draw {} {
    variable yn0
    variable yn1
    variable yp0
    variable yp1
    variable H
    variable W
    variable stage

    # ---- devices ----
    # made once each in a scratch cell, placed by their centres (topc 0 botc 0: symmetric)
    foreach {name nf} {x2 24 x1 12 x3 5 x4 10} {
        foreach {type w} {sg13_lv_nmos 2 sg13_lv_pmos 3} {
            load dac_clkbuf_parts
            set before [cellname list children dac_clkbuf_parts]
            box values 0 0 0 0
            magic::gencell sg13g2::$type ${name}_$type w $w l 0.13 nf $nf guard 0 topc 0 botc 0 \
                viasrc 0 viadrn 0 viagate 0 doports 0
            set def($name,$type) [new_child $before [cellname list children dac_clkbuf_parts]]
        }
    }

    load dac_clkbuf
    foreach name {x2 x1 x3 x4} {
        set n [nf $name]
        set xc [expr {[lindex [dict get $stage $name] 1] + $n * 0.255 + 0.15}]
        foreach {type yc suffix} [list sg13_lv_nmos [expr {($yn0 + $yn1) / 2.0}] n \
                                       sg13_lv_pmos [expr {($yp0 + $yp1) / 2.0}] p] {
            box values [format %.3f $xc] [format %.3f $yc] [format %.3f $xc] [format %.3f $yc]
            getcell $def($name,$type) child 0 0
            identify $name$suffix
        }
    }

    # ---- rails ----
    # vss: Metal1 on a substrate tap (its pSD 0.3 um from the NMOS gates), Metal2 over it
    # except where clk comes in
    set x_clk [sd_x x3 0]
    rect metal1 0 0 $W 0.62
    rect psd 0.10 0.12 [expr {$W - 0.10}] 0.42
    rect psc 0.25 0.19 [expr {$W - 0.25}] 0.35
    rect metal2 0 0.07 [expr {$x_clk - 0.60}] 0.57
    rect metal2 [expr {$x_clk + 0.43}] 0.07 $W 0.57
    rect via1 0.30 0.21 [expr {$x_clk - 0.75}] 0.41
    rect via1 [expr {$x_clk + 0.58}] 0.21 [expr {$W - 0.30}] 0.41
    # avdd: Metal1 on a well tap, Metal2 over it; the tap clears the PMOS gates' pSD
    rect nwell 0 [expr {$yp0 - 0.31}] $W $H
    rect metal1 0 6.50 $W $H
    rect nsd 0.30 6.70 [expr {$W - 0.30}] 7.00
    rect nsc 0.45 6.77 [expr {$W - 0.45}] 6.93
    rect metal2 0 6.60 $W 7.16
    rect via1 0.30 6.78 [expr {$W - 0.30}] 6.98

    # ---- stripes ----
    # sources of the inverters to the rails on Metal1
    foreach name {x2 x1 x4} {
        for {set k 0} {$k <= [nf $name]} {incr k} {
            set x [sd_x $name $k]
            if {$k % 2 == 0} {
                rect metal1 [expr {$x - 0.13}] 0.50 [expr {$x + 0.13}] [expr {$yn0 + 0.10}]
                rect metal1 [expr {$x - 0.13}] [expr {$yp1 - 0.10}] [expr {$x + 0.13}] 6.60
            } else {
                column $x
            }
        }
    }
    for {set k 0} {$k <= [nf x3]} {incr k} { column [sd_x x3 $k] }

    # ---- inverter gates ----
    # poly straight from the NMOS to the PMOS finger, contacted in the band; one Metal1 bar
    # for each stage
    foreach name {x2 x1 x4} {
        for {set k 0} {$k < [nf $name]} {incr k} {
            set x [gate_x $name $k]
            rect poly [expr {$x - 0.065}] $yn1 [expr {$x + 0.065}] $yp0
            rect poly [expr {$x - 0.15}] [expr {$yn1 + 0.07}] [expr {$x + 0.15}] [expr {$yn1 + 0.37}]
            rect polycont [expr {$x - 0.08}] [expr {$yn1 + 0.14}] [expr {$x + 0.08}] [expr {$yn1 + 0.30}]
        }
        set bar($name) [list [expr {[gate_x $name 0] - 0.13}] [expr {[gate_x $name [expr {[nf $name] - 1}]] + 0.13}]]
    }
    set ybar [list [expr {$yn1 + 0.12}] [expr {$yn1 + 0.38}]]
    # x1's bar runs on to x3's first stripe, which is clk
    lset bar(x1) 1 [expr {$x_clk + 0.18}]
    foreach name {x2 x1 x4} {
        rect metal1 [lindex $bar($name) 0] [lindex $ybar 0] [lindex $bar($name) 1] [lindex $ybar 1]
    }
    rect via1 [expr {$x_clk - 0.10}] [expr {$yn1 + 0.15}] [expr {$x_clk + 0.10}] [expr {$yn1 + 0.35}]

    # ---- x3 gates ----
    # a poly bar along each row's fingers, out to a contact in the gap before x4: the NMOS
    # gate up to avdd on Metal1, the PMOS gate down to the vss rail on Metal2
    set xe [expr {[sd_x x3 [nf x3]] + 0.15}]
    set xg1 [expr {[gate_x x3 0] - 0.065}]
    rect poly $xg1 [expr {$yn1 + 0.08}] [expr {$xe + 0.94}] [expr {$yn1 + 0.21}]
    rect poly [expr {$xe + 0.64}] [expr {$yn1 - 0.09}] [expr {$xe + 0.94}] [expr {$yn1 + 0.21}]
    rect polycont [expr {$xe + 0.71}] [expr {$yn1 - 0.02}] [expr {$xe + 0.87}] [expr {$yn1 + 0.14}]
    rect metal1 [expr {$xe + 0.66}] [expr {$yn1 - 0.07}] [expr {$xe + 0.92}] 6.60
    rect poly $xg1 [expr {$yp0 - 0.21}] [expr {$xe + 0.48}] [expr {$yp0 - 0.08}]
    rect poly [expr {$xe + 0.18}] [expr {$yp0 - 0.21}] [expr {$xe + 0.48}] [expr {$yp0 + 0.09}]
    rect polycont [expr {$xe + 0.25}] [expr {$yp0 - 0.14}] [expr {$xe + 0.41}] [expr {$yp0 + 0.02}]
    rect metal1 [expr {$xe + 0.20}] [expr {$yp0 - 0.22}] [expr {$xe + 0.46}] [expr {$yp0 + 0.14}]
    rect via1 [expr {$xe + 0.23}] [expr {$yp0 - 0.15}] [expr {$xe + 0.43}] [expr {$yp0 + 0.07}]
    rect metal2 [expr {$xe + 0.20}] 0.30 [expr {$xe + 0.46}] [expr {$yp0 + 0.14}]

    # ---- stage nets on Metal3 ----
    # ckm: x1's drains to a via stack on x2's bar between every pair of x2 drains; clkd the
    # same from x3's drains to x4; clk from its pin column to x3's other source stripes
    set yb3 [list [expr {$yn1 + 0.00}] [expr {$yn1 + 0.50}]]
    foreach {out drv load} {ckm x1 x2 clkd x3 x4} {
        set xs {}
        for {set k 1} {$k <= [nf $drv]} {incr k 2} {
            tap [sd_x $drv $k] [expr {$yn1 + 0.15}] [expr {$yn1 + 0.35}]
            lappend xs [sd_x $drv $k]
        }
        for {set k 2} {$k < [nf $load]} {incr k 2} {
            stack [sd_x $load $k]
            lappend xs [sd_x $load $k]
        }
        set xs [lsort -real $xs]
        rect metal3 [expr {[lindex $xs 0] - 0.20}] [lindex $yb3 0] [expr {[lindex $xs end] + 0.20}] [lindex $yb3 1]
    }
    for {set k 0} {$k <= [nf x3]} {incr k 2} { tap [sd_x x3 $k] 1.60 1.90 }
    rect metal3 [expr {$x_clk - 0.20}] 1.50 [expr {[sd_x x3 4] + 0.20}] 2.00
    # clk pin column down to the bottom edge, widened outside the NMOS row
    rect metal2 [expr {$x_clk - 0.13}] 0 [expr {$x_clk + 0.13}] [expr {$yn0 + 0.10}]
    rect metal2 [expr {$x_clk - 0.26}] 0 [expr {$x_clk + 0.13}] 0.62

    # ---- outputs ----
    # each output stage's drains on a Metal3 bus over the PMOS row, up on Metal4 from its
    # middle to the top edge; both drawn alike, the stage centres mirror about W/2
    foreach {out name} {ck x2 ckb x4} {
        set n [nf $name]
        for {set k 1} {$k <= $n} {incr k 2} { tap [sd_x $name $k] 4.47 5.27 }
        rect metal3 [expr {[sd_x $name 1] - 0.20}] 4.37 [expr {[sd_x $name [expr {$n - 1}]] + 0.20}] 5.37
        set xc [expr {[lindex [dict get $stage $name] 1] + $n * 0.255 + 0.15}]
        rect metal4 [expr {$xc - 0.60}] 4.37 [expr {$xc + 0.60}] $H
        rect via3 [expr {$xc - 0.50}] 4.47 [expr {$xc + 0.50}] 5.27
        set pin($out) [list metal4 [expr {$xc - 0.60}] [expr {$H - 0.30}] [expr {$xc + 0.60}] $H]
    }
    if {abs([lindex $pin(ck) 1] + [lindex $pin(ckb) 3] - $W) > 1e-6} {
        error "dac_clkbuf: ck and ckb are not mirrored about the centre"
    }

    # ---- ports, in the schematic's order ----
    set pin(clk) [list metal2 [expr {$x_clk - 0.26}] 0 [expr {$x_clk + 0.13}] 0.30]
    set pin(avdd) [list metal2 0 6.60 0.60 7.16]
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
