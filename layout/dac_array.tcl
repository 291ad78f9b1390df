# ==============================================================================
# dac_array.tcl: unit-source array of the 4+4 segmented DAC, drawn in Magic
# ==============================================================================
# 16 x 17 grid of units (255 array units, 16 replica units, 1 spare dummy) inside
# one ring of dummy units. Each unit: M1 source (10/3, 2 fingers) beside M2
# cascode (12/0.5, 2 fingers), both from the kit's generator.
# Per row: vss on Metal1, vcs and vcas straps on Metal2. Per column: one drain track
# per unit slot down to a Metal4 bus for each drain port (bottom edge), on Metal3 for
# even grid rows and Metal5 for odd ones, so that no two neighbouring tracks share a layer.
# Usage: magic -dnull -noconsole -rcfile <kit magicrc> dac_array.tcl <out.gds>

set out [lindex $argv end]
random seed 20250101
snap internal

# ---- unit cell geometry (um) ----
set W 10.30                     ;# cell pitch in x
set H 7.50                      ;# cell pitch in y
set slot0 0.60                  ;# first drain track centre
set pitch 0.58                  ;# track pitch (0.26 wide, 0.32 apart); layers alternate
set y_mid {2.00 2.34}           ;# mid bar (Metal2)
set y_d {3.20 3.54}             ;# drain stub (Metal2)
set y_vcs {6.25 6.59}           ;# vcs strap (Metal2)
set y_vcas {6.93 7.27}          ;# vcas strap (Metal2)

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}
proc slot_x {k} {
    global slot0 pitch
    return [expr {$slot0 + $pitch * $k}]
}
# A unit's drain track from its Metal2 stub (yd0..yd1) down to its Metal4 bus at yb.
# Neighbouring tracks of a column belong to other segments and run side by side for up
# to 17 rows: on one layer at 0.22 um they coupled each segment tail to its neighbours'
# by 480 to 610 fF, which a partial code step (15 to 127) moves against the held tails.
# Even rows use Metal3, odd rows Metal5 (a via stack at the stub), so tracks on one layer
# are 0.90 um apart.
proc track {row xs yd0 yd1 yb} {
    set x1 [expr {$xs - 0.13}]
    set x2 [expr {$xs + 0.13}]
    set v1 [expr {$xs - 0.10}]
    set v2 [expr {$xs + 0.10}]
    rect via2 $v1 [expr {$yd0 + 0.07}] $v2 [expr {$yd1 - 0.07}]
    if {$row % 2 == 0} {
        rect metal3 $x1 [expr {$yb - 0.15}] $x2 $yd1
        rect via3 $v1 [expr {$yb - 0.10}] $v2 [expr {$yb + 0.10}]
    } else {
        # landing pads 0.6 um tall for the minimum metal area
        rect metal3 $x1 [expr {$yd0 - 0.13}] $x2 [expr {$yd1 + 0.13}]
        rect via3 $v1 [expr {$yd0 + 0.07}] $v2 [expr {$yd1 - 0.07}]
        rect metal4 $x1 [expr {$yd0 - 0.13}] $x2 [expr {$yd1 + 0.13}]
        rect via4 $v1 [expr {$yd0 + 0.07}] $v2 [expr {$yd1 - 0.07}]
        rect metal5 $x1 [expr {$yb - 0.15}] $x2 [expr {$yd1 + 0.13}]
        rect via4 $v1 [expr {$yb - 0.10}] $v2 [expr {$yb + 0.10}]
    }
}

# ---- devices ----
# made once in a scratch cell, then placed by their lower-left corners
load scratch
box values 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos m1gen w 5 l 3 nf 2 guard 0 topc 1 botc 0 \
    viasrc 0 viadrn 0 viagate 0 doports 0
set m1def [lindex [cellname list children scratch] 0]
box values 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos m2gen w 6 l 0.5 nf 2 guard 0 topc 1 botc 0 \
    viasrc 0 viadrn 0 viagate 0 doports 0
set m2def [lindex [lsearch -inline -all -not -exact [cellname list children scratch] $m1def] 0]

proc devices {} {
    global m1def m2def
    box values 0.30 0.95 0.30 0.95
    getcell $m1def
    identify xm1
    box values 7.86 0.63 7.86 0.63
    getcell $m2def
    identify xm2
}

# ---- wiring common to active and dummy units ----
proc common_wiring {} {
    global W y_mid
    # vss rail on a substrate tap
    rect metal1 0 0 $W 0.40
    rect psd 0 0.05 $W 0.35
    rect psc 0.20 0.12 [expr {$W - 0.20}] 0.28
    # M1 sources down to the rail
    rect metal1 0.32 0 0.58 1.25
    rect metal1 7.08 0 7.34 1.25
    # mid: M1 drain to both M2 sources
    lassign $y_mid ya yb
    rect metal2 3.70 $ya 9.90 $yb
    foreach x {3.73 7.91 9.67} {
        rect via1 $x [expr {$ya + 0.07}] [expr {$x + 0.20}] [expr {$yb - 0.07}]
    }
    # straps
    global y_vcs y_vcas
    rect metal2 0 [lindex $y_vcs 0] $W [lindex $y_vcs 1]
    rect metal2 0 [lindex $y_vcas 0] $W [lindex $y_vcas 1]
}

# ---- active unit ----
load unit_cell
devices
common_wiring
# vcs onto both M1 gate pads
rect metal1 0.66 6.27 3.62 6.57
rect metal1 4.04 6.27 7.00 6.57
rect via1 0.76 6.32 3.52 6.52
rect via1 4.14 6.32 6.90 6.52
# vcas onto both M2 gate pads
rect metal1 8.22 6.95 8.68 7.25
rect metal1 9.10 6.95 9.56 7.25
rect via1 8.27 7.00 8.63 7.20
rect via1 9.15 7.00 9.51 7.20
# drain stub, reached from the tracks above
lassign $y_d ya yb
rect metal2 0.40 $ya 10.05 $yb
rect via1 8.79 [expr {$ya + 0.07}] 8.99 [expr {$yb - 0.07}]

# ---- dummy unit: every terminal on vss ----
load dummy_cell
devices
common_wiring
# gates, drains and sources shorted across the top of each device
rect metal1 0.32 5.95 7.34 6.57
rect metal1 7.88 6.60 9.90 7.25

# ---- grid order ----
# Centre: rows 7-9 (grid rows, 0 at the bottom), columns 4-11, and rows 6 and 10,
# columns 6-9: 15 LSB units, 16 replica units (symmetric about the centre), 1 spare.
set centre {}
foreach r {7 8 9} { for {set c 4} {$c <= 11} {incr c} { lappend centre [list $c $r] } }
foreach r {6 10} { for {set c 6} {$c <= 9} {incr c} { lappend centre [list $c $r] } }
set replica {}
foreach r {7 9} { foreach c {4 5 10 11} { lappend replica [list $c $r] } }
foreach r {6 10} { foreach c {6 7 8 9} { lappend replica [list $c $r] } }
# LSB units alternate sides of the centre; the spare dummy takes the last place
set lsb_order {{7 8} {8 8} {6 8} {9 8} {7 7} {8 9} {8 7} {7 9} {5 8} {10 8}
               {6 7} {9 9} {9 7} {6 9} {4 8} {11 8}}
foreach p $centre { set role($p) "" }
foreach p $replica { set role($p) replica }
set k 1
foreach p $lsb_order {
    set role($p) [expr {$k <= 15 ? "tl$k" : "spare"}]
    incr k
}
# MSB: 60 mirror quads symmetric about the centre (58 of rows 0-7, 2 of row-8 pairs), so
# every segment's centroid is the centre. Each quad's places and segment come from
# msb_order.tcl (layout/place_msb.py): a column's drain tracks run side by side, so the quads
# are dealt so that tracks beside each other belong to one segment or to thermometer neighbours (a
# switching tail then pulls only on the tails at the edges of the switching run, not on more
# held tails the more segments switch), with the segments' radial sums kept close.
source [file join [file dirname [info script]] msb_order.tcl]
foreach entry $msb_quads {
    set s [lindex $entry 0]
    foreach p [lrange $entry 1 end] {
        lassign $p c r
        if {$c < 0 || $c > 15 || $r < 0 || $r > 16 || [info exists role($p)]} {
            error "dac_array: msb_order.tcl puts segment $s on place $p, outside the grid or taken"
        }
        set role($p) "tm$s"
    }
    incr quads($s)
}
for {set s 1} {$s <= 15} {incr s} {
    if {![info exists quads($s)] || $quads($s) != 4} {
        error "dac_array: segment $s holds [expr {[info exists quads($s)] ? $quads($s) : 0}] quads, 4 expected"
    }
}

# ---- top cell ----
load dac_array
set ports {}
for {set j 1} {$j <= 15} {incr j} { lappend ports tl$j }
for {set j 1} {$j <= 15} {incr j} { lappend ports tm$j }
set nbus [llength $ports]
# buses 0.3 um wide at a 1.0 um pitch (0.7 um apart: each pair of neighbours runs 190 um)
proc bus_y {name} {
    global ports
    return [expr {-0.80 - 1.00 * [lsearch $ports $name]}]
}
set nrep 0
# mid node named in the top cell as the flat netlist names the schematic's (x1/n is x1_n)
proc mid_label {inst x0 y0} {
    box values [expr {$x0 + 3.75}] [expr {$y0 + 2.05}] [expr {$x0 + 3.90}] [expr {$y0 + 2.30}]
    label [string map {/ _} $inst]_mid c metal2
}
for {set R 0} {$R <= 18} {incr R} {
    for {set C 0} {$C <= 17} {incr C} {
        set x0 [expr {$C * $W}]
        set y0 [expr {$R * $H}]
        set p [list [expr {$C - 1}] [expr {$R - 1}]]
        set kind dummy
        if {$C >= 1 && $C <= 16 && $R >= 1 && $R <= 17} { set kind $role($p) }
        box values $x0 $y0 $x0 $y0
        if {$kind eq "dummy" || $kind eq "spare"} {
            getcell dummy_cell
            identify xd_${C}_${R}
            continue
        }
        getcell unit_cell
        set r [expr {$R - 1}]
        set xs [expr {$x0 + [slot_x $r]}]
        set yd0 [expr {$y0 + [lindex $y_d 0]}]
        set yd1 [expr {$y0 + [lindex $y_d 1]}]
        if {$kind eq "replica"} {
            incr nrep
            set inst xr$nrep
            identify $inst
            mid_label $inst $x0 $y0
            # diode: drain stub up to the vcs strap on the own slot
            set yv1 [expr {$y0 + [lindex $y_vcs 1]}]
            rect metal3 [expr {$xs - 0.13}] $yd0 [expr {$xs + 0.13}] $yv1
            rect via2 [expr {$xs - 0.10}] [expr {$yd0 + 0.07}] [expr {$xs + 0.10}] [expr {$yd1 - 0.07}]
            rect via2 [expr {$xs - 0.10}] [expr {$yv1 - 0.27}] [expr {$xs + 0.10}] [expr {$yv1 - 0.07}]
            continue
        }
        if {[string match tl* $kind]} {
            set inst xl[string range $kind 2 end]
        } else {
            incr nseg($kind)
            set inst xm[string range $kind 2 end]/xu$nseg($kind)
        }
        identify [string map {/ _} $inst]
        mid_label $inst $x0 $y0
        # drain track down to its bus
        set yb [bus_y $kind]
        track $r $xs $yd0 $yd1 $yb
    }
}

# ---- buses and edge straps ----
set xr [expr {18 * $W}]
foreach name $ports {
    set yb [bus_y $name]
    rect metal4 -0.40 [expr {$yb - 0.15}] $xr [expr {$yb + 0.15}]
}
set ytop [expr {19 * $H}]
# vertical joins on Metal3 left of the array: vcs, vcas, vss
rect metal3 -1.00 -0.60 -0.40 $ytop
rect metal3 -1.85 -0.60 -1.25 $ytop
rect metal3 -2.70 -0.60 -2.10 $ytop
for {set R 0} {$R <= 18} {incr R} {
    set y0 [expr {$R * $H}]
    lassign $y_vcs a b
    rect metal2 -1.00 [expr {$y0 + $a}] 0 [expr {$y0 + $b}]
    rect via2 -0.90 [expr {$y0 + $a + 0.07}] -0.50 [expr {$y0 + $b - 0.07}]
    lassign $y_vcas a b
    rect metal2 -1.85 [expr {$y0 + $a}] 0 [expr {$y0 + $b}]
    rect via2 -1.75 [expr {$y0 + $a + 0.07}] -1.35 [expr {$y0 + $b - 0.07}]
    rect metal1 -2.70 $y0 0 [expr {$y0 + 0.40}]
    rect metal2 -2.70 [expr {$y0 + 0.03}] -2.10 [expr {$y0 + 0.37}]
    rect via1 -2.60 [expr {$y0 + 0.10}] -2.20 [expr {$y0 + 0.30}]
    rect via2 -2.60 [expr {$y0 + 0.10}] -2.20 [expr {$y0 + 0.30}]
}

# ---- strap edge ----
# Each bus drops on Metal2 to the bottom edge at its slice's column of the steering row
# (row_order.tcl), where the row's tail pin abuts it. Metal2 is free below the array; the
# Metal3 landing pad sits between the places of the even rows' Metal3 tracks, which cross
# the bus region, and the strap jogs back to the column's centre below the last bus.
source [file join [file dirname [info script]] row_order.tcl]
set y_edge -31.00
set y_jog {-30.55 -30.25}
set m3_tracks {}
for {set C 1} {$C <= 16} {incr C} {
    for {set r 0} {$r <= 16} {incr r 2} { lappend m3_tracks [expr {$C * $W + [slot_x $r]}] }
}
proc pad_x {xc} {
    global m3_tracks
    for {set i 0} {$i <= 60} {incr i} {
        foreach x [list [expr {$xc + 0.01 * $i}] [expr {$xc - 0.01 * $i}]] {
            set clear 1
            foreach t $m3_tracks {
                if {abs($x - $t) < 0.495} { set clear 0; break }
            }
            if {$clear} { return [expr {round($x * 100) / 100.0}] }
        }
    }
    error "dac_array: no Metal3 gap within 0.6 um of x = $xc"
}
foreach name $ports {
    set yb [bus_y $name]
    set xc [tail_x $name]
    set xp [pad_x $xc]
    rect metal3 [expr {$xp - 0.15}] [expr {$yb - 0.30}] [expr {$xp + 0.15}] [expr {$yb + 0.30}]
    rect via3 [expr {$xp - 0.10}] [expr {$yb - 0.10}] [expr {$xp + 0.10}] [expr {$yb + 0.10}]
    rect via2 [expr {$xp - 0.10}] [expr {$yb - 0.10}] [expr {$xp + 0.10}] [expr {$yb + 0.10}]
    rect metal2 [expr {$xp - 0.15}] [lindex $y_jog 0] [expr {$xp + 0.15}] [expr {$yb + 0.15}]
    rect metal2 [expr {min($xp, $xc) - 0.15}] [lindex $y_jog 0] [expr {max($xp, $xc) + 0.15}] [lindex $y_jog 1]
    rect metal2 [expr {$xc - 0.15}] $y_edge [expr {$xc + 0.15}] [lindex $y_jog 1]
}

# ---- ports, in the schematic's order ----
set n 1
foreach name $ports {
    set xc [tail_x $name]
    box values [expr {$xc - 0.15}] $y_edge [expr {$xc + 0.15}] [expr {$y_edge + 0.30}]
    label $name c metal2
    port make $n
    incr n
}
foreach {name x1 x2} {vcas -1.85 -1.25 vcs -1.00 -0.40 vss -2.70 -2.10} {
    box values $x1 -0.60 $x2 -0.20
    label $name c metal3
    port make $n
    incr n
}

select top cell
puts "dac_array bbox (um): [box values]"
gds write $out
quit -noprompt
