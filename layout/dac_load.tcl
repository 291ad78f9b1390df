# ==============================================================================
# dac_load.tcl: matched pair of rsil output loads, drawn in Magic
# ==============================================================================
# Six vertical rsil strips, 2 um by 27.56 um at a 2.5 um pitch: D A B B A D, where A is the
# outp load, B the outn load and D a dummy with both ends and its body on vss. Each load's
# two strips are in parallel. At each end the B strips share a Metal1/Metal2 bar next to
# the strips; the A strips rise through that band on Metal1/Metal2 tabs to a Metal1 to
# Metal3 bar beyond it, so A's ends carry about 0.04 ohm more metal than B's (an estimate:
# the extraction is capacitance only). Substrate taps run down both sides. The cell is drawn
# in memory only; its pins, by name, are in the list load_pins (layer and box in um).

namespace eval loads {
    variable L 27.56                    ;# strip length (spice/dac_load.spice)
    variable pitch 2.50
    variable y0 3.40                    ;# bottom of the strips' bodies
    variable W 16.50
    variable order {D A B B A D}
}

proc loads::rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}
proc loads::strip_x {i} {
    variable pitch
    return [expr {2.0 + $pitch * $i}]
}

proc loads::draw {} {
    variable L
    variable y0
    variable W
    variable order

    # ---- strip ----
    # the kit's generator with plain contacts (bar 0) and no vias of its own
    load dac_load_parts
    box values 0 0 0 0
    magic::gencell sg13g2::rsil strip w 2 l $L m 1 nx 1 guard 0 bar 0 vias 0 doports 0
    set def [lindex [cellname list children dac_load_parts] 0]

    load dac_load
    set yc [expr {$y0 + $L / 2.0}]
    set y1 [expr {$y0 + $L}]
    for {set i 0} {$i < 6} {incr i} {
        set x [strip_x $i]
        box values [format %.3f $x] [format %.3f $yc] [format %.3f $x] [format %.3f $yc]
        getcell $def child 0 0
        identify xr[string tolower [lindex $order $i]]$i
    }

    # ---- ends ----
    # near band: every strip's end contact under Metal1 and Metal2 (B: one bar, A and D: tabs);
    # far band: the A bar. Top and bottom are mirror images about the strips' middle.
    foreach side {top bottom} {
        if {$side eq "top"} {
            set near [list [expr {$y1 + 0.095}] [expr {$y1 + 1.40}]]
            set far [list [expr {$y1 + 1.90}] [expr {$y1 + 3.40}]]
        } else {
            set near [list [expr {$y0 - 1.40}] [expr {$y0 - 0.095}]]
            set far [list [expr {$y0 - 3.40}] [expr {$y0 - 1.90}]]
        }
        lassign $near n1 n2
        lassign $far f1 f2
        set v1 [expr {$n1 + 0.10}]
        set v2 [expr {$n2 - 0.10}]
        for {set i 0} {$i < 6} {incr i} {
            set x [strip_x $i]
            rect metal1 [expr {$x - 0.98}] $n1 [expr {$x + 0.98}] $n2
            rect metal2 [expr {$x - 0.98}] $n1 [expr {$x + 0.98}] $n2
            rect via1 [expr {$x - 0.88}] $v1 [expr {$x + 0.88}] $v2
        }
        # B bar
        set xb1 [expr {[strip_x 2] - 0.98}]
        set xb2 [expr {[strip_x 3] + 0.98}]
        rect metal1 $xb1 $n1 $xb2 $n2
        rect metal2 $xb1 $n1 $xb2 $n2
        # A tabs across the gap, and the A bar
        foreach i {1 4} {
            set x [strip_x $i]
            if {$side eq "top"} { set t1 $n2; set t2 $f1 } else { set t1 $f2; set t2 $n1 }
            rect metal1 [expr {$x - 0.98}] $t1 [expr {$x + 0.98}] $t2
            rect metal2 [expr {$x - 0.98}] $t1 [expr {$x + 0.98}] $t2
        }
        set xa1 [expr {[strip_x 1] - 0.98}]
        set xa2 [expr {[strip_x 4] + 0.98}]
        rect metal1 $xa1 $f1 $xa2 $f2
        rect metal2 $xa1 $f1 $xa2 $f2
        rect metal3 $xa1 $f1 $xa2 $f2
        rect via1 [expr {$xa1 + 0.10}] [expr {$f1 + 0.10}] [expr {$xa2 - 0.10}] [expr {$f2 - 0.10}]
        rect via2 [expr {$xa1 + 0.10}] [expr {$f1 + 0.10}] [expr {$xa2 - 0.10}] [expr {$f2 - 0.10}]
        # dummies out to the taps
        rect metal1 0 $n1 [expr {[strip_x 0] + 0.98}] $n2
        rect metal1 [expr {[strip_x 5] - 0.98}] $n1 $W $n2
        set box($side,A) [list metal3 [expr {$W / 2.0 - 0.50}] $f1 [expr {$W / 2.0 + 0.50}] $f2]
        set box($side,B) [list metal2 [expr {$W / 2.0 - 0.50}] $n1 [expr {$W / 2.0 + 0.50}] $n2]
    }

    # ---- substrate taps ----
    # at the cell's sides, their pSD 0.31 um clear of the strips' EXTBlock
    set yt1 [expr {$y0 - 3.40}]
    set yt2 [expr {$y1 + 3.40}]
    foreach {xa xb} [list 0 0.40 [expr {$W - 0.40}] $W] {
        rect psd [expr {$xa + 0.05}] [expr {$yt1 + 0.05}] [expr {$xb - 0.05}] [expr {$yt2 - 0.05}]
        rect psc [expr {$xa + 0.12}] [expr {$yt1 + 0.20}] [expr {$xb - 0.12}] [expr {$yt2 - 0.20}]
        rect metal1 $xa $yt1 $xb $yt2
    }

    # ---- ports, in the schematic's order ----
    set pin(outp) $box(bottom,A)
    set pin(outn) $box(bottom,B)
    set pin(topp) $box(top,A)
    set pin(topn) $box(top,B)
    set pin(vss) [list metal1 0 [expr {$yc - 0.50}] 0.40 [expr {$yc + 0.50}]]
    set pins {}
    set n 1
    foreach name {outp outn topp topn vss} {
        lassign $pin($name) layer x1 y1 x2 y2
        box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
        label $name c $layer
        port make $n
        incr n
        lappend pins $name [list $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 1000) / 1000.0}}]]
    }
    return $pins
}

set load_pins [loads::draw]
