# ==============================================================================
# dac_steer.tcl: steering row of the DAC, drawn in Magic
# ==============================================================================
# Bands from the array's strap edge down: the switch band (30 columns at the strap pitch,
# steer_switch.tcl), the LSB drivers each under its own pair, the ck and ckb spines, and a
# tier of 16 slots twice the pitch wide holding the 15 MSB drivers and, at the centre,
# dac_clkbuf. An MSB driver sits beside its pair's column and reaches it with a short jog.
# Usage: magic -dnull -noconsole -rcfile <kit magicrc> dac_steer.tcl <out.gds> <array.gds>

set out [lindex $argv end-1]
set array_gds [lindex $argv end]
snap internal
set here [file dirname [info script]]
source [file join $here row_order.tcl]
source [file join $here steer_driver.tcl]
source [file join $here steer_switch.tcl]
source [file join $here dac_clkbuf.tcl]

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}
proc cell_box {name} {
    load $name
    select top cell
    return [box values]
}
# a pin's box in its cell's own um, by its label
proc pin {cell name} {
    load $cell
    select clear
    box values 0 0 0 0
    findlabel $name
    set found [box values]
    if {[lindex $found 0] == [lindex $found 2]} { error "dac_steer: no pin $name in $cell" }
    return $found
}
proc pin_x {cell name} {
    lassign [pin $cell $name] x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}
# mirrored: flipped about the cell's own vertical centre line
proc place {cell inst x y {mirrored 0}} {
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    if {$mirrored} {
        lassign [cell_box $cell] x1 y1 x2 y2
        load dac_steer
        box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
        getcell $cell h child [expr {$x2 - $x1}] 0 parent [format %.3f $x] [format %.3f $y]
    } else {
        load dac_steer
        box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
        getcell $cell child 0 0 parent [format %.3f $x] [format %.3f $y]
    }
    identify $inst
}
proc via {layer x y} {
    rect $layer [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}
# Metal3 to Metal4 at (x, y), two cuts
proc via3_pair {x y} {
    via via3 $x [expr {$y - 0.25}]
    via via3 $x [expr {$y + 0.25}]
}

# ---- cells ----
set P     $row_pitch
set slot  [expr {2 * $P}]
set Hs    [lindex [cell_box switch_msb] 3]
set Hl    [lindex [cell_box drv_lsb] 3]
set Hm    [lindex [cell_box drv_msb] 3]
lassign [cell_box dac_clkbuf] cbx1 cby1 cbx2 cby2
foreach {a b} {switch_lsb switch_msb} {
    if {abs([lindex [cell_box $a] 3] - [lindex [cell_box $b] 3]) > 1e-6} { error "dac_steer: $a and $b differ in height" }
}
if {abs([lindex [cell_box drv_lsb] 2] - $P) > 1e-6} { error "dac_steer: drv_lsb is not $P um wide" }
if {abs([lindex [cell_box drv_msb] 2] - $slot) > 1e-6} { error "dac_steer: drv_msb is not $slot um wide" }

# switch cell pins (column um) and driver pins
set x_gp   [expr {([lindex $switch_band::gp_pin 0] + [lindex $switch_band::gp_pin 1]) / 2.0}]
set x_gn   [expr {([lindex $switch_band::gn_pin 0] + [lindex $switch_band::gn_pin 1]) / 2.0}]
foreach name {ck ckb d} { set lsb_x($name) [pin_x drv_lsb $name] }
foreach name {ck ckb d gp gn} { set msb_x($name) [pin_x drv_msb $name] }

# ---- vertical plan (um, row top edge at 0) ----
# Spines on Metal4: ck (2 um) over ckb (1.2 um), each 1 um clear of its neighbours; below
# them the jog channel of the MSB gates, two Metal2 tracks
set y_switch [expr {-$Hs}]
# the LSB drivers stand 0.3 um clear of the switch band (Metal1 near both edges); their gp
# and gn cross the gap on Metal3
set y_lsb    [expr {-$Hs - 0.30 - $Hl}]
set y_ck     [list [expr {$y_lsb - 3.0}] [expr {$y_lsb - 1.0}]]
set y_ckb    [list [expr {[lindex $y_ck 0] - 2.2}] [expr {[lindex $y_ck 0] - 1.0}]]
set y_jog_gp [expr {[lindex $y_ckb 0] - 1.0}]
set y_jog_gn [expr {$y_jog_gp - 0.80}]
set y_tier   [expr {$y_jog_gn - 1.30}]
set y_bot    [expr {$y_tier - $Hm}]

# ---- tier plan ----
# slots 0 to 6: MSB 14, 12, ..., 2, each left of its pair's column; then dac_clkbuf with a
# 1 um gap each side, whose rails do not meet the drivers'; slots 8 to 15: MSB 1, 3, ...,
# 15, mirrored, each right of its pair's column
set gap 1.0
set x_buffer [expr {7 * $slot + $gap}]
set tier {}
for {set s 0} {$s < 7} {incr s} {
    lappend tier [list tm[expr {14 - 2 * $s}] [expr {$s * $slot}] 0]
}
for {set s 0} {$s < 8} {incr s} {
    lappend tier [list tm[expr {2 * $s + 1}] [expr {8 * $slot + 2 * $gap + $s * $slot}] 1]
}
set width [expr {8 * $slot + 2 * $gap + 8 * $slot}]

# ---- switch band and LSB drivers ----
load dac_steer
set k 0
foreach name $row_order {
    set x0 [expr {$k * $P}]
    set index [string range $name 2 end]
    if {[string index $name 1] eq "m"} {
        place switch_msb xsm$index $x0 $y_switch
    } else {
        place switch_lsb xsl$index $x0 $y_switch
        place drv_lsb xdl$index $x0 $y_lsb
        foreach x [list $x_gp $x_gn] {
            rect metal3 [expr {$x0 + $x - 0.15}] [expr {$y_lsb + $Hl - 0.30}] [expr {$x0 + $x + 0.15}] [expr {$y_switch + 0.30}]
        }
    }
    incr k
}

# ---- MSB drivers and their gates ----
# Each gate leaves the driver's top edge on Metal3, jogs on Metal2 to its pair's column and
# rises on Metal3 under the spines and through the LSB band to the switch cell.
proc jog {x_from x_to y_track y_top} {
    global y_tier
    rect metal3 [expr {$x_from - 0.15}] $y_tier [expr {$x_from + 0.15}] [expr {$y_track + 0.20}]
    rect metal2 [expr {min($x_from, $x_to) - 0.20}] [expr {$y_track - 0.15}] [expr {max($x_from, $x_to) + 0.20}] [expr {$y_track + 0.15}]
    via via2 $x_from $y_track
    via via2 $x_to $y_track
    rect metal3 [expr {$x_to - 0.15}] [expr {$y_track - 0.20}] [expr {$x_to + 0.15}] $y_top
}
set msb_of {}
foreach entry $tier {
    lassign $entry name x0 mirrored
    set index [string range $name 2 end]
    place drv_msb xdm$index $x0 $y_bot $mirrored
    set column [lsearch -exact $row_order $name]
    set xc [expr {$column * $P}]
    foreach net {gp gn} {
        set x_pin [expr {$mirrored ? $x0 + $slot - $msb_x($net) : $x0 + $msb_x($net)}]
        set x_col [expr {$xc + ($net eq "gp" ? $x_gp : $x_gn)}]
        jog $x_pin $x_col [set y_jog_$net] $y_switch
    }
    dict set msb_of $name [list $x0 $mirrored]
}

# ---- clock buffer ----
place dac_clkbuf xclk $x_buffer [expr {$y_tier - ($cby2 - $cby1)}]
set y_cb [expr {$y_tier - ($cby2 - $cby1)}]

# ---- ck and ckb spines ----
# Resistance, by hand (the extraction is capacitance only): Metal4 at 88 mohm/sq, a half
# spine of 100 um at 2 um is 4.4 ohm into half of ck's 1.23 pF, a distributed RC of 1.4 ps at
# its far end; ckb at 1.2 um is 7.3 ohm into half of 0.86 pF, 1.6 ps. Drops are a few um of
# Metal3.
rect metal4 0 [lindex $y_ck 0] $width [lindex $y_ck 1]
rect metal4 0 [lindex $y_ckb 0] $width [lindex $y_ckb 1]
set yc_ck  [expr {([lindex $y_ck 0] + [lindex $y_ck 1]) / 2.0}]
set yc_ckb [expr {([lindex $y_ckb 0] + [lindex $y_ckb 1]) / 2.0}]
# LSB drivers: down from their bottom edge
set k 0
foreach name $row_order {
    if {[string index $name 1] eq "l"} {
        set x0 [expr {$k * $P}]
        foreach {net yc} [list ck $yc_ck ckb $yc_ckb] {
            set x [expr {$x0 + $lsb_x($net)}]
            rect metal3 [expr {$x - 0.15}] [expr {$yc - 0.45}] [expr {$x + 0.15}] $y_lsb
            via3_pair $x $yc
        }
    }
    incr k
}
# MSB drivers and the buffer: up from their top edge. A pin under another net's Metal3 (the
# gates of the neighbouring pair, which rise from the jog tracks) first jogs on Metal2 just
# above the tier to a free place.
proc rise {x_pin x_up net} {
    global yc_ck yc_ckb y_tier
    set yc [expr {$net eq "ck" ? $yc_ck : $yc_ckb}]
    set yj [expr {$y_tier + 0.45}]
    if {abs($x_up - $x_pin) > 1e-6} {
        rect metal3 [expr {$x_pin - 0.15}] $y_tier [expr {$x_pin + 0.15}] [expr {$yj + 0.20}]
        rect metal2 [expr {min($x_pin, $x_up) - 0.20}] [expr {$yj - 0.15}] [expr {max($x_pin, $x_up) + 0.20}] [expr {$yj + 0.15}]
        via via2 $x_pin $yj
        via via2 $x_up $yj
        rect metal3 [expr {$x_up - 0.15}] [expr {$yj - 0.20}] [expr {$x_up + 0.15}] [expr {$yc + 0.45}]
    } else {
        rect metal3 [expr {$x_pin - 0.15}] $y_tier [expr {$x_pin + 0.15}] [expr {$yc + 0.45}]
    }
    via3_pair $x_up $yc
}
# Metal3 that crosses the spine band: the pairs' gates rising from the jog tracks, the LSB
# drivers' drops and the MSB drivers' gate stubs; a riser keeps 0.51 um (width and space)
# from each, and one too close moves to the nearest free place
set taken {}
foreach entry $tier {
    lassign $entry name x0 mirrored
    set xc [expr {[lsearch -exact $row_order $name] * $P}]
    lappend taken [expr {$xc + $x_gp}] [expr {$xc + $x_gn}]
    foreach net {gp gn} { lappend taken [expr {$mirrored ? $x0 + $slot - $msb_x($net) : $x0 + $msb_x($net)}] }
}
set k 0
foreach name $row_order {
    if {[string index $name 1] eq "l"} {
        foreach net {ck ckb} { lappend taken [expr {$k * $P + $lsb_x($net)}] }
    }
    incr k
}
proc clear_of {x taken} {
    foreach t $taken { if {abs($x - $t) < 0.51} { return 0 } }
    return 1
}
proc free_x {x taken lo hi} {
    for {set d 0.0} {$d < 6.0} {set d [expr {$d + 0.05}]} {
        foreach c [list [expr {$x + $d}] [expr {$x - $d}]] {
            if {$c >= $lo && $c <= $hi && [clear_of $c $taken]} { return $c }
        }
    }
    error "dac_steer: no free place for a riser near $x"
}
foreach entry $tier {
    lassign $entry name x0 mirrored
    set ups {}
    foreach net {ck ckb} {
        set x [expr {$mirrored ? $x0 + $slot - $msb_x($net) : $x0 + $msb_x($net)}]
        set x_up $x
        if {![clear_of $x [concat $taken $ups]]} {
            set x_up [free_x $x [concat $taken $ups [list $x]] [expr {$x0 + 0.5}] [expr {$x0 + $slot - 0.5}]]
        }
        lappend ups $x_up
        rise $x $x_up $net
    }
}
# the buffer's ckb pin lies under the gp of MSB 1's pair
foreach {net shift} {ck 0 ckb -0.92} {
    lassign [lrange [dict get $clkbuf_pins $net] 1 end] x1 y1 x2 y2
    set x [expr {$x_buffer + ($x1 + $x2) / 2.0}]
    rise $x [expr {$x + $shift}] $net
}

# ---- data lines ----
# LSB: from the driver's pin down past the spines on Metal5, over the tier to the bottom
# edge. MSB: the driver's own pin on the bottom edge.
set t_pin {}
set k 0
foreach name $row_order {
    set index [string range $name 2 end]
    if {[string index $name 1] eq "l"} {
        set x [expr {$k * $P + $lsb_x(d)}]
        set yv [expr {$y_lsb + 0.25}]
        rect metal3 [expr {$x - 0.15}] [expr {$yv - 0.25}] [expr {$x + 0.15}] [expr {$yv + 0.15}]
        rect metal4 [expr {$x - 0.20}] [expr {$yv - 0.20}] [expr {$x + 0.20}] [expr {$yv + 0.20}]
        via via3 $x $yv
        via via4 $x $yv
        rect metal5 [expr {$x - 0.20}] $y_bot [expr {$x + 0.20}] [expr {$yv + 0.20}]
        dict set t_pin $index [list metal5 [expr {$x - 0.20}] [expr {$x + 0.20}]]
    } else {
        lassign [dict get $msb_of $name] x0 mirrored
        set x [expr {$mirrored ? $x0 + $slot - $msb_x(d) : $x0 + $msb_x(d)}]
        dict set t_pin [expr {15 + $index}] [list metal3 [expr {$x - 0.10}] [expr {$x + 0.10}]]
    }
    incr k
}

# ---- supplies ----
# Metal2 buses down both sides, avdd outside vss; every full-width Metal1 rail of a band
# (their places are the cells' own, driver_rails) runs out to its bus
set x_vss  {-2.0 -1.0}
set x_avdd {-4.0 -3.0}
proc side_rail {net y1 y2} {
    global x_vss x_avdd width
    set bus [expr {$net eq "vss" ? $x_vss : $x_avdd}]
    lassign $bus a b
    set ym [expr {($y1 + $y2) / 2.0}]
    # 0.4 um tall outside the row, where the via lands
    set y1 [expr {min($y1, $ym - 0.20)}]
    set y2 [expr {max($y2, $ym + 0.20)}]
    rect metal1 $a $y1 0 $y2
    rect metal1 $width $y1 [expr {$width - $a}] $y2
    rect via1 [expr {$a + 0.10}] [expr {$ym - 0.10}] [expr {$b - 0.10}] [expr {$ym + 0.10}]
    rect via1 [expr {$width - $b + 0.10}] [expr {$ym - 0.10}] [expr {$width - $a - 0.10}] [expr {$ym + 0.10}]
}
foreach bus [list $x_vss $x_avdd] {
    lassign $bus a b
    rect metal2 $a $y_bot $b 0
    rect metal2 [expr {$width - $b}] $y_bot [expr {$width - $a}] 0
}
# LSB band: its rails carried across the MSB columns and out to the buses
foreach {net y1 y2} $drv::lsb_rails {
    set k 0
    foreach name [concat $row_order {end}] {
        if {$name eq "end" || [string index $name 1] eq "m"} {
            set xa [expr {$k * $P}]
            set xb [expr {$name eq "end" ? $width : ($k + 1) * $P}]
            rect metal1 [expr {max($xa, 0)}] [expr {$y_lsb + $y1}] $xb [expr {$y_lsb + $y2}]
        }
        incr k
    }
    side_rail $net [expr {$y_lsb + $y1}] [expr {$y_lsb + $y2}]
}
# tier: the drivers' rails join from cell to cell; the outermost ones run out to the buses
foreach {net y1 y2} $drv::msb_rails {
    side_rail $net [expr {$y_bot + $y1}] [expr {$y_bot + $y2}]
}
# switch band: its vss rail (steer_switch.tcl, the cells' bottom edge, 0.2 um). Outside the row
# it is drawn 0.4 um up from that edge: the LSB band's avdd rail, 0.54 um wide, lies 0.30 um
# below, and M1.e asks 0.22 um beside a line over 0.3 um wide
side_rail vss $y_switch [expr {$y_switch + 0.40}]
# the buffer's supplies: in each gap a Metal2 strap from the nearest driver rail of one net to
# the buffer's rail of that net (vss on the left, avdd on the right); the buffer ties its own
# rails together
proc gap_strap {net x_gap y_left y_right} {
    lassign $y_left a1 a2
    lassign $y_right b1 b2
    set x [expr {$x_gap + 0.5}]
    rect metal1 [expr {$x_gap - 0.05}] $a1 [expr {$x + 0.25}] $a2
    rect metal1 [expr {$x - 0.25}] $b1 [expr {$x_gap + 1.05}] $b2
    rect metal2 [expr {$x - 0.15}] [expr {min($a1, $b1)}] [expr {$x + 0.15}] [expr {max($a2, $b2)}]
    via via1 $x [expr {($a1 + $a2) / 2.0}]
    via via1 $x [expr {($b1 + $b2) / 2.0}]
}
proc nearest_rail {rails net y0 y} {
    set best {}
    foreach {name y1 y2} $rails {
        if {$name ne $net} { continue }
        set d [expr {abs($y0 + ($y1 + $y2) / 2.0 - $y)}]
        if {$best eq "" || $d < [lindex $best 0]} { set best [list $d [expr {$y0 + $y1}] [expr {$y0 + $y2}]] }
    }
    return [lrange $best 1 2]
}
set buffer_rails {}
foreach net {avdd vss} {
    lassign [lrange [dict get $clkbuf_pins $net] 1 end] x1 y1 x2 y2
    dict set buffer_rails $net [list [expr {$y_cb + $y1}] [expr {$y_cb + $y2}]]
}
foreach {net x_gap} [list vss [expr {7 * $slot}] avdd [expr {$x_buffer + $slot}]] {
    set yb [dict get $buffer_rails $net]
    set yd [nearest_rail $drv::msb_rails $net $y_bot [expr {([lindex $yb 0] + [lindex $yb 1]) / 2.0}]]
    if {$net eq "vss"} { gap_strap $net $x_gap $yd $yb } else { gap_strap $net $x_gap $yb $yd }
}

# ---- ports, in the schematic's order ----
set n 1
for {set t 1} {$t <= 30} {incr t} {
    lassign [dict get $t_pin $t] layer xa xb
    box values [format %.3f $xa] [format %.3f $y_bot] [format %.3f $xb] [format %.3f [expr {$y_bot + 0.30}]]
    label t$t c $layer
    port make $n
    incr n
}
lassign [lrange [dict get $clkbuf_pins clk] 0 end] layer x1 y1 x2 y2
rect $layer [expr {$x_buffer + $x1}] $y_bot [expr {$x_buffer + $x2}] [expr {$y_cb + $y2}]
box values [format %.3f [expr {$x_buffer + $x1}]] [format %.3f $y_bot] [format %.3f [expr {$x_buffer + $x2}]] [format %.3f [expr {$y_bot + 0.30}]]
label clk c $layer
port make $n
incr n
foreach name [concat [lmap j {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {set _ tl$j}] \
                     [lmap j {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {set _ tm$j}]] {
    set xc [tail_x $name]
    box values [expr {$xc - 0.15}] -0.30 [expr {$xc + 0.15}] 0
    label $name c metal2
    port make $n
    incr n
}
foreach name {outp outn} {
    lassign [set switch_band::${name}_y] y1 y2
    set xm [expr {15 * $P}]
    box values [expr {$xm - 1.0}] [expr {$y_switch + $y1}] [expr {$xm + 1.0}] [expr {$y_switch + $y2}]
    label $name c metal6
    port make $n
    incr n
}
foreach {name bus} [list avdd $x_avdd vss $x_vss] {
    lassign $bus a b
    box values $a $y_bot $b [expr {$y_bot + 0.50}]
    label $name c metal2
    port make $n
    incr n
}

select top cell
set bbox [box values]
puts "dac_steer bbox (um): $bbox"
gds write $out

# ---- abutted pair ----
# the array read back from its GDS: each tail pin must meet its strap end, same layer and
# same x, the array's strap edge on the row's top edge
set row_pins {}
load dac_steer
foreach name [concat [lmap j {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {set _ tl$j}] \
                     [lmap j {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {set _ tm$j}]] {
    findlabel $name
    dict set row_pins $name [box values]
}
gds readonly true
gds read $array_gds
load dac_array
select top cell
set array_bottom [lindex [box values] 1]
foreach name [dict keys $row_pins] {
    findlabel $name
    lassign [box values] ax1 ay1 ax2 ay2
    lassign [dict get $row_pins $name] rx1 ry1 rx2 ry2
    if {abs($ax1 - $rx1) > 1e-6 || abs($ax2 - $rx2) > 1e-6 || abs($ay1 - $array_bottom) > 1e-6 || abs($ry2) > 1e-6} {
        error "dac_steer: tail pin $name ($rx1 $ry1 $rx2 $ry2) misses the array's strap ($ax1 $ay1 $ax2 $ay2)"
    }
}
puts "dac_steer: 30 tail pins land on the array's straps"
quit -noprompt
