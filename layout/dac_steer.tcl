# ==============================================================================
# dac_steer.tcl: steering row of the DAC, drawn in Magic
# ==============================================================================
# 30 columns at the array's strap pitch, one slice a column in row_order.tcl, the top edge
# abutting the array's strap edge. A column is its switch block (steer_switch.tcl) above 16
# driver-band tiles (steer_driver.tcl): an MSB column stacks 16 driver tiles that share every
# net, so LVS sees the schematic's one n = 16 driver; an LSB column has one driver tile under
# its switch and 15 decoupling tiles. Below the band run the ck and ckb spines, fed at the
# centre by dac_clkbuf (dac_clkbuf.tcl); the data straps cross them on Metal5 to the t pins.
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
    box values $x1 $y1 $x2 $y2
    paint $layer
}
proc cell_box {name} {
    load $name
    select top cell
    return [box values]
}
# a mirrored column is flipped about its own centre line
proc place {cell inst x y {mirrored 0}} {
    global row_pitch
    box values $x $y $x $y
    if {$mirrored} {
        getcell $cell h child $row_pitch 0 parent $x $y
    } else {
        getcell $cell child 0 0 parent $x $y
    }
    identify $inst
}
proc strap_x {range mirrored} {
    global row_pitch
    lassign $range a b
    return [expr {$mirrored ? [list [expr {$row_pitch - $b}] [expr {$row_pitch - $a}]] : $range}]
}

# ---- pieces placed by their own geometry ----
# dac_clkbuf's pins (dac_clkbuf.tcl) and the switch band's buses (steer_switch.tcl)
proc clkbuf_pin {name} {
    global clkbuf_pins
    return [lrange [dict get $clkbuf_pins $name] 1 end]
}
proc switch_bus_box {name xc} {
    global y_band
    lassign [set switch_band::${name}_y] y1 y2
    box values [expr {$xc - 1.0}] [expr {$y_band + $y1}] [expr {$xc + 1.0}] [expr {$y_band + $y2}]
}

# ck leaves the buffer under the ckb spine: a Metal4 stub, then Metal3 up across the ckb
# spine into the ck spine. ckb rises on Metal4 straight into its spine.
proc clkbuf_connect {x0 y0 y_ck y_ckb} {
    lassign [clkbuf_pin ck] x1 y1 x2 y2
    set xa [expr {$x0 + $x1}]
    set xb [expr {$x0 + $x2}]
    set ytop [expr {$y0 + $y2}]
    set ystub [expr {[lindex $y_ckb 0] - 0.60}]
    rect metal4 $xa $ytop $xb $ystub
    via3_pair $xa $xb [expr {$ytop + 0.10}] [expr {$ystub - 0.10}]
    rect metal3 $xa $ytop [expr {$xb - 0.20}] [expr {[lindex $y_ck 1] - 0.20}]
    via3_pair $xa [expr {$xb - 0.20}] [lindex $y_ck 0] [expr {[lindex $y_ck 1] - 0.20}]
    lassign [clkbuf_pin ckb] x1 y1 x2 y2
    rect metal4 [expr {$x0 + $x1}] [expr {$y0 + $y2}] [expr {$x0 + $x2}] [expr {[lindex $y_ckb 0] + 0.5}]
}
proc clkbuf_label_clk {x0 y0 y_bot} {
    lassign [clkbuf_pin clk] x1 y1 x2 y2
    rect metal2 [expr {$x0 + $x1}] $y_bot [expr {$x0 + $x2}] [expr {$y0 + $y2}]
    box values [expr {$x0 + $x1}] $y_bot [expr {$x0 + $x2}] [expr {$y_bot + 0.30}]
    label clk c metal2
}

# Metal2 buses beside the row, avdd outside vss, each tile rail and the buffer's rails run
# out to them on Metal1
set x_vss  {-2.0 -1.0}
set x_avdd {-4.0 -3.0}
proc supply_rail {net y1 y2} {
    global x_vss x_avdd width
    set far [expr {$net eq "vss" ? [lindex $x_vss 0] : [lindex $x_avdd 0]}]
    rect metal1 $far $y1 0 $y2
    rect metal1 $width $y1 [expr {$width - $far}] $y2
    set bus [expr {$net eq "vss" ? $x_vss : $x_avdd}]
    lassign $bus a b
    set ym1 [expr {($y1 + $y2) / 2.0 - 0.12}]
    set ym2 [expr {($y1 + $y2) / 2.0 + 0.12}]
    rect via1 [expr {$a + 0.10}] $ym1 [expr {$b - 0.10}] $ym2
    rect via1 [expr {$width - $b + 0.10}] $ym1 [expr {$width - $a - 0.10}] $ym2
}
proc steer_supplies {y_band y_bb Hd y_bot ycb} {
    global x_vss x_avdd width driver_avdd_y
    foreach bus [list $x_vss $x_avdd] {
        lassign $bus a b
        rect metal2 $a $y_bot $b [expr {$y_band + 0.20}]
        rect metal2 [expr {$width - $b}] $y_bot [expr {$width - $a}] [expr {$y_band + 0.20}]
    }
    for {set j 0} {$j <= 16} {incr j} {
        set y [expr {$y_band - $j * $Hd}]
        supply_rail vss [expr {$y - 0.20}] [expr {$y + 0.20}]
    }
    lassign $driver_avdd_y a b
    for {set j 1} {$j <= 16} {incr j} {
        set y [expr {$y_band - $j * $Hd}]
        supply_rail avdd [expr {$y + $a}] [expr {$y + $b}]
    }
    # dac_clkbuf's rails (avdd Metal1 at 6.50 to 7.24 um, vss at 0 to 0.62 um of the cell)
    # carried across the row
    rect metal1 0 [expr {$ycb + 6.50}] $width [expr {$ycb + 7.24}]
    rect metal1 0 $ycb $width [expr {$ycb + 0.62}]
    supply_rail avdd [expr {$ycb + 6.50}] [expr {$ycb + 7.24}]
    supply_rail vss $ycb [expr {$ycb + 0.62}]
}
proc supply_box {net} {
    global x_vss x_avdd y_bot
    lassign [expr {$net eq "vss" ? $x_vss : $x_avdd}] a b
    box values $a $y_bot $b [expr {$y_bot + 0.50}]
}

# ---- cell heights ----
set P $row_pitch
set Hd [lindex [cell_box driver_tile] 3]
foreach name {driver_tile_b decap_tile} {
    if {abs([lindex [cell_box $name] 3] - $Hd) > 1e-6} { error "dac_steer: $name is not $Hd um tall" }
}
set Hs [lindex [cell_box switch_msb] 3]
if {abs([lindex [cell_box switch_lsb] 3] - $Hs) > 1e-6} { error "dac_steer: switch_lsb is not $Hs um tall" }
lassign [cell_box dac_clkbuf] cbx1 cby1 cbx2 cby2

# ---- column straps, as the tiles draw them ----
set x_ck  {0.25 0.75}
set x_ckb {5.43 5.93}
set x_d   {2.94 3.24}
set x_tail {2.94 3.24}

# ---- vertical plan (um, row top edge at 0) ----
set y_band [expr {-$Hs}]
set y_bb   [expr {-$Hs - 16 * $Hd}]
# spines: Metal4, 2 um wide (see the resistance note below)
set y_ck   [list [expr {$y_bb - 3.0}] [expr {$y_bb - 1.0}]]
set y_ckb  [list [expr {$y_bb - 6.0}] [expr {$y_bb - 4.0}]]
set y_cbtop [expr {$y_bb - 8.0}]
set y_bot  [expr {$y_cbtop - ($cby2 - $cby1) - 1.0}]
set width  [expr {30 * $P}]

# MSB tiles carrying xtp (the schematic's sqrt(16) = 4 copies), spread over the band
set xtp_tiles {2 6 9 13}

# ---- columns ----
# Every odd column is mirrored, so that a column's ck strap runs beside its neighbour's ck
# and its ckb beside the neighbour's ckb: side by side over 300 um, ck beside ckb coupled
# 0.96 pF between the two phases.
load dac_steer
set k 0
foreach name $row_order {
    set x0 [expr {$k * $P}]
    set mirrored [expr {$k % 2}]
    set kind [string index $name 1]
    set index [string range $name 2 end]
    if {$kind eq "m"} {
        place switch_msb xsm$index $x0 $y_band $mirrored
        for {set j 0} {$j < 16} {incr j} {
            set cell [expr {[lsearch $xtp_tiles $j] >= 0 ? "driver_tile" : "driver_tile_b"}]
            place $cell xdm${index}_$j $x0 [expr {$y_band - ($j + 1) * $Hd}] $mirrored
        }
    } else {
        place switch_lsb xsl$index $x0 $y_band $mirrored
        place driver_tile xdl$index $x0 [expr {$y_band - $Hd}] $mirrored
        for {set j 1} {$j < 16} {incr j} {
            place decap_tile xcl${index}_$j $x0 [expr {$y_band - ($j + 1) * $Hd}] $mirrored
        }
    }
    incr k
}

# ---- ck and ckb spines ----
# Resistance, computed here because the extraction is capacitance only. Metal4 at 88 mohm/sq:
# a half spine (92.7 um at 2 um) is 4.1 ohm into about 0.25 pF of driver gates and wire,
# about 0.5 ps of distributed RC; a column strap (Metal3, 0.5 um, 16 tiles) is at most about
# 40 ohm into 40 fF, about 0.8 ps. Together under the 2 ps allowed across a half-row.
load dac_steer
rect metal4 0 [lindex $y_ck 0] $width [lindex $y_ck 1]
rect metal4 0 [lindex $y_ckb 0] $width [lindex $y_ckb 1]
proc via3_pair {x1 x2 y1 y2} {
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    foreach dy {-0.45 0.45} {
        rect via3 [expr {$xc - 0.10}] [expr {$yc + $dy - 0.10}] [expr {$xc + 0.10}] [expr {$yc + $dy + 0.10}]
    }
}
for {set k 0} {$k < 30} {incr k} {
    set x0 [expr {$k * $P}]
    lassign [strap_x $x_ck [expr {$k % 2}]] a b
    rect metal3 [expr {$x0 + $a}] [expr {[lindex $y_ck 0] + 0.1}] [expr {$x0 + $b}] $y_bb
    # ck tap
    via3_pair [expr {$x0 + $a}] [expr {$x0 + $b}] [lindex $y_ck 0] [lindex $y_ck 1]
    lassign [strap_x $x_ckb [expr {$k % 2}]] a b
    rect metal3 [expr {$x0 + $a}] [expr {[lindex $y_ckb 0] + 0.1}] [expr {$x0 + $b}] $y_bb
    via3_pair [expr {$x0 + $a}] [expr {$x0 + $b}] [lindex $y_ckb 0] [lindex $y_ckb 1]
}

# ---- data straps ----
# Metal3 from the band to a via stack above the ck spine, then Metal5 over both spines and
# over dac_clkbuf (Metal1 to Metal4 only) to the t pin at the bottom edge
set t_of {}
for {set k 0} {$k < 30} {incr k} {
    set name [lindex $row_order $k]
    set index [string range $name 2 end]
    set t [expr {[string index $name 1] eq "l" ? $index : 15 + $index}]
    set x0 [expr {$k * $P}]
    lassign $x_d a b
    set xa [expr {$x0 + $a}]
    set xb [expr {$x0 + $b}]
    set yv1 [expr {$y_bb - 0.75}]
    set yv2 [expr {$y_bb - 0.25}]
    rect metal3 $xa $yv1 $xb $y_bb
    rect via3 [expr {$xa + 0.05}] [expr {$yv1 + 0.15}] [expr {$xb - 0.05}] [expr {$yv2 - 0.15}]
    rect metal4 $xa $yv1 $xb $yv2
    rect via4 [expr {$xa + 0.05}] [expr {$yv1 + 0.15}] [expr {$xb - 0.05}] [expr {$yv2 - 0.15}]
    rect metal5 $xa $y_bot $xb $yv2
    dict set t_of $t [list $xa $xb]
}

# ---- clock buffer at the centre ----
set xcb [expr {$width / 2.0 - ($cbx2 - $cbx1) / 2.0 - $cbx1}]
set ycb [expr {$y_cbtop - $cby2}]
place dac_clkbuf xclk $xcb $ycb
clkbuf_connect $xcb $ycb $y_ck $y_ckb

# ---- supplies ----
# Metal2 buses on both sides joined by every tile's Metal1 rails: the drivers' average current
# is a few mA, and their edges are served by the decoupling tiles
steer_supplies $y_band $y_bb $Hd $y_bot $ycb

# ---- ports, in the schematic's order ----
set n 1
for {set t 1} {$t <= 30} {incr t} {
    lassign [dict get $t_of $t] xa xb
    box values $xa $y_bot $xb [expr {$y_bot + 0.30}]
    label t$t c metal5
    port make $n
    incr n
}
clkbuf_label_clk $xcb $ycb $y_bot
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
    switch_bus_box $name [expr {$width / 2.0}]
    label $name c metal6
    port make $n
    incr n
}
foreach name {avdd vss} {
    supply_box $name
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
