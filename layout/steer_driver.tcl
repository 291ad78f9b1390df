# ==============================================================================
# steer_driver.tcl: compact switch drivers drv_lsb and drv_msb
# ==============================================================================
snap internal

namespace eval drv {

# ---- rules (um) ----
# Vias on neighbouring tracks stand 0.23 um apart: at the minimum 0.22 Magic's GDS reader
# merges the two cuts into one contact and shorts their nets (the LVS run reads the GDS).
variable pitch   0.42           ;# Metal2 tracks, Metal3 columns 0.43
variable margin  0.35           ;# diffusion to the side edges: pmos in the edge's nwell
variable rail_h  0.30
variable break   0.55           ;# contact to contact across a diffusion break

# ---- rows, bottom to top in drv_lsb ----
# {type chain ...}, a chain {copies net gate:w net ... net} with w the finger width and
# copies n, or root for sqrt(n) (the master pmos).
# drv_msb takes the rows top to bottom (ck and ckb pins on top), each chain n times,
# alternately mirrored so that the copies share their end contacts, and folded into as many
# rows as it needs. The nmos clocked chains lead their row, so that in drv_msb they face
# the pmos ones across the channel.
variable rows {
    {n {n f ck:0.2 vss ck:0.2 f} {n d ckb:0.3 m} {n f ex:0.2 sx ex:0.2 f} {n f ey:0.2 sy ey:0.2 f}}
    {p {n sx ckb:0.15 sx} {n sx ck:0.3 avdd ck:0.3 sy} {n sy ckb:0.15 sy} {n avdd ck:0.15 f}
       {root d ck:0.3 m}}
    {p {n avdd m:0.2 mb m:0.2 avdd mb:0.2 m2 mb:0.2 avdd}
       {n avdd gpc:0.3 ex1 mb:0.3 ex mb:0.3 ex1 gpc:0.3 avdd}}
    {n {n vss m:0.15 mb m:0.15 vss mb:0.15 m2 mb:0.15 vss}
       {n vss sy:0.2 qn gp:0.2 gn gp:0.2 qn sy:0.2 vss}}
    {n {n vss sx:0.2 qp gn:0.2 gp gn:0.2 qp sx:0.2 vss}
       {n gpb gp:0.15 vss mb:0.15 ex gpc:0.15 vss gpb:0.15 gpc}}
    {p {n avdd sx:0.5 gp sx:0.5 avdd gn:0.3 gp gn:0.3 avdd gn:0.15 sx gn:0.15 avdd}
       {n gpb gp:0.2 avdd gpb:0.2 gpc}}
    {p {n avdd gnc:0.3 ey1 m2:0.3 ey m2:0.3 ey1 gnc:0.3 avdd} {n gnb gn:0.2 avdd gnb:0.2 gnc}}
    {p {n avdd gp:0.15 sy gp:0.15 avdd gp:0.3 gn gp:0.3 avdd sy:0.5 gn sy:0.5 avdd}}
    {n {n gnb gn:0.15 vss m2:0.15 ey gnc:0.15 vss gnb:0.15 gnc}}
}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}
proc supply {type} { return [expr {$type eq "n" ? "vss" : "avdd"}] }
# contact to gate centre: a finger under 0.3 um has a dog-bone contact pad
proc reach {w} { return [expr {$w >= 0.3 ? 0.255 : 0.285}] }

# ---- chains to rows ----
# fingers {left gate w right} of a chain's copies
proc expand {chain n} {
    set copies [dict get [list n $n root [expr {round(sqrt($n))}]] [lindex $chain 0]]
    set one {}
    set tokens [lrange $chain 1 end]
    for {set i 1} {$i < [llength $tokens]} {incr i 2} {
        lassign [split [lindex $tokens $i] :] gate w
        lappend one [list [lindex $tokens [expr {$i - 1}]] $gate $w [lindex $tokens [expr {$i + 1}]]]
    }
    set back [lmap f [lreverse $one] {lassign $f a g w b; list $b $g $w $a}]
    set out {}
    for {set c 0} {$c < $copies} {incr c} { lappend out {*}[expr {$c % 2 ? $back : $one}] }
    return $out
}
# a row's chains folded to the cell's width: rows {type contacts gates}, a contact {x net},
# a gate {x net w}
proc fold {type chains n width} {
    variable margin
    variable break
    set x0 [expr {$margin + 0.15}]
    set xmax [expr {$width - $margin - 0.15}]
    set rows {}
    set contacts {}
    set gates {}
    foreach chain $chains {
        set x {}
        foreach f [expand $chain $n] {
            lassign $f left gate w right
            set len [expr {2 * [reach $w]}]
            if {$x eq ""} {
                # a chain that starts on the net the last one ended on shares its contact
                if {![llength $contacts]} {
                    set x $x0
                } elseif {[lindex $contacts end 1] eq $left} {
                    set x [lindex $contacts end 0]
                } else {
                    set x [expr {[lindex $contacts end 0] + $break}]
                }
            }
            if {$x + $len > $xmax} {
                lappend rows [list $type $contacts $gates]
                set contacts {}
                set gates {}
                set x $x0
            }
            if {![llength $contacts] || [lindex $contacts end 0] != $x} { lappend contacts [list $x $left] }
            lappend gates [list [expr {$x + $len / 2}] $gate $w]
            set x [expr {$x + $len}]
            lappend contacts [list $x $right]
        }
    }
    lappend rows [list $type $contacts $gates]
    return $rows
}

# ---- taps and regions ----
# Region 2k lies below row k, 2k+1 above it; even rows face their gates up, odd rows down.
# A tap is {x kind row region}: kind sd on a contact, g on the middle finger of a group of
# neighbouring gates on one net, whose poly contacts share a Metal1 bar.
proc taps {rows} {
    set taps {}
    set k 0
    foreach row $rows {
        lassign $row type contacts gates
        set up [expr {$k % 2 == 0}]
        set sd [expr {2 * $k + ($up ? 0 : 1)}]
        set gr [expr {2 * $k + ($up ? 1 : 0)}]
        foreach c $contacts {
            lassign $c x net
            dict lappend taps $net [list $x sd $k $sd]
        }
        set groups {}
        foreach g $gates {
            if {[llength $groups] && [lindex $groups end 0 1] eq [lindex $g 1]} {
                lset groups end [linsert [lindex $groups end] end $g]
            } else {
                lappend groups [list $g]
            }
        }
        foreach grp $groups {
            set mid [lindex $grp [expr {[llength $grp] / 2}]]
            dict lappend taps [lindex $mid 1] [list [lindex $mid 0] g $k $gr [lindex $grp 0 0] [lindex $grp end 0]]
        }
        incr k
    }
    return $taps
}

# ---- Metal3 columns ----
# A net with taps in more than one region, and every port, takes a column at the x nearest
# its taps' median that clears every column whose span of regions meets its own. Where none
# is free, its regions split in two parts that share the middle region's track (a jog
# track where no region lies between). The supplies take the side columns and meet every
# rail. Returns net -> parts {lo hi x width}.
proc columns {taps nregions width ports} {
    set want {}
    dict for {net list} $taps {
        if {$net in {avdd vss}} { continue }
        set regions [lsort -unique -integer [lmap t $list {lindex $t 3}]]
        set fixed {}
        set edge {}
        if {[dict exists $ports $net]} {
            lassign [dict get $ports $net] edge fixed
        } elseif {[llength $regions] < 2} {
            continue
        }
        lappend want [list $net $regions $edge $fixed [expr {[lindex $regions end] - [lindex $regions 0]}]]
    }
    # ports first, then bottom up
    set want [lsort -command {apply {{a b} {
        set fa [expr {[llength [lindex $a 3]] > 0}]
        set fb [expr {[llength [lindex $b 3]] > 0}]
        if {$fa != $fb} { return [expr {$fb - $fa}] }
        return [expr {[lindex $a 1 0] - [lindex $b 1 0]}]
    }}} $want]
    # a net that finds no place goes first in the next try; one that fails twice running
    # reshuffles the order, from a fixed seed
    variable jogs
    expr {srand(7)}
    set last {}
    for {set try 0} {$try < 400} {incr try} {
        set jogs {}
        if {![catch {place_columns $want $taps $nregions $width $ports} placed]} { break }
        if {![string match "nospace *" $placed]} { error $placed }
        set net [lindex $placed 1]
        if {$net eq $last} {
            set want [lmap w [lsort -real -index 0 [lmap w $want {list [expr {rand()}] $w}]] {lindex $w 1}]
        }
        set i [lsearch -index 0 $want $net]
        set want [linsert [lreplace $want $i $i] 0 [lindex $want $i]]
        set last $net
    }
    if {$try == 400} { error "steer_driver: no column for $net" }
    set cols {}
    foreach p $placed { dict lappend cols [lindex $p 0] [lrange $p 1 end] }
    return $cols
}
proc place_columns {want taps nregions width ports} {
    set placed [list [list avdd -1 $nregions 0.25 0.20] [list vss -1 $nregions [expr {$width - 0.25}] 0.20]]
    while {[llength $want]} {
        set want [lassign $want w]
        lassign $w net regions edge fixed
        set lo [expr {$edge eq "bottom" ? -1 : [lindex $regions 0]}]
        set hi [expr {$edge eq "top" ? $nregions : [lindex $regions end]}]
        set xs [lsort -real [lmap t [dict get $taps $net] {expr {[lindex $t 3] in $regions ? [lindex $t 0] : [continue]}}]]
        if {![llength $xs]} { set xs [list [expr {$width / 2}]] }
        set xm [lindex $xs [expr {[llength $xs] / 2}]]
        # a place narrower than 1 um is the pin's own, a wider one its range
        if {[llength $fixed] && [lindex $fixed 1] - [lindex $fixed 0] < 1.0} {
            lassign $fixed a b
            set cands [list [list [expr {($a + $b) / 2}] [expr {$b - $a}]]]
        } else {
            lassign [expr {[llength $fixed] ? $fixed : [list 0.15 [expr {$width - 0.15}]]}] a b
            # candidates: the median, a 0.05 um grid, and beside every placed column
            set xs [list $xm]
            for {set x [expr {$a + 0.10}]} {$x <= $b - 0.10} {set x [expr {$x + 0.05}]} { lappend xs $x }
            foreach p $placed {
                set d [expr {([lindex $p 4] + 0.20) / 2 + 0.23}]
                lappend xs [expr {[lindex $p 3] - $d}] [expr {[lindex $p 3] + $d}]
            }
            set cands {}
            foreach x $xs {
                set x [expr {round($x * 200) / 200.0}]
                if {$x >= $a + 0.10 && $x <= $b - 0.10} { lappend cands [list [expr {abs($x - $xm)}] $x 0.20] }
            }
            set cands [lmap c [lsort -real -index 0 $cands] {lrange $c 1 2}]
        }
        set done 0
        foreach c $cands {
            lassign $c x cw
            set ok 1
            foreach p $placed {
                lassign $p pnet plo phi px pw
                set gap [expr {[dict exists $ports $net] && [dict exists $ports $pnet] && $pnet ne $net ? 0.50 : 0.23}]
                if {$plo <= $hi + 1 && $lo <= $phi + 1 && abs($px - $x) < ($pw + $cw) / 2 + $gap - 1e-6} { set ok 0; break }
            }
            if {$ok} {
                lappend placed [list $net $lo $hi $x $cw]
                set done 1
                break
            }
        }
        if {$done} { continue }
        # two regions apart: a jog track in a region between them
        if {[llength $regions] == 2} {
            lassign $regions ra rb
            if {$rb - $ra < 2} { error "nospace $net" }
            set j [expr {($ra + $rb) / 2}]
            variable jogs
            lappend jogs [list $net $j]
            set regions [list $ra $j $rb]
        }
        set mid [expr {[llength $regions] / 2}]
        set first [list $net [lrange $regions 0 $mid] [expr {$edge eq "bottom" ? $edge : ""}] $fixed 0]
        set second [list $net [lrange $regions $mid end] [expr {$edge eq "top" ? $edge : ""}] $fixed 0]
        set want [linsert $want 0 $first $second]
    }
    return $placed
}
# the columns of a net that reach region r
proc cols_at {cols net r} {
    if {![dict exists $cols $net]} { return {} }
    return [lmap c [dict get $cols $net] {expr {[lindex $c 0] <= $r && $r <= [lindex $c 1] ? [lindex $c 2] : [continue]}}]
}

# ---- Metal2 tracks ----
# A net's track in a region spans its taps and its columns there; tracks pack left edge
# first. Returns region -> {net track x1 x2}.
proc tracks {taps cols width} {
    set spans {}
    dict for {net list} $taps {
        if {$net in {avdd vss}} { continue }
        set by {}
        foreach t $list { dict lappend by [lindex $t 3] [lindex $t 0] }
        variable jogs
        foreach jg $jogs { if {[lindex $jg 0] eq $net} { dict lappend by [lindex $jg 1] } }
        dict for {r xs} $by {
            lappend xs {*}[cols_at $cols $net $r]
            if {[llength $xs] < 2} { continue }
            set a [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
            set b [expr {max([tcl::mathfunc::max {*}$xs] + 0.145, $a + 0.72)}]
            if {$b > $width - 0.15} { set a [expr {$a - ($b - $width + 0.15)}]; set b [expr {$width - 0.15}] }
            dict lappend spans $r [list $net $a $b]
        }
    }
    # A net on both sides of a gate channel may share one track, the lower row's
    # outermost; the upper row's stubs reach down to it (track -1 there).
    set shared {}
    set top [tcl::mathfunc::max {*}[dict keys $spans]]
    for {set ra 1} {$ra < $top} {incr ra 4} {
        set rb [expr {$ra + 1}]
        if {![dict exists $spans $ra] || ![dict exists $spans $rb]} { continue }
        set end -1e9
        foreach s [lsort -real -index 1 [dict get $spans $ra]] {
            lassign $s net a b
            set o [lsearch -inline -index 0 [dict get $spans $rb] $net]
            if {$o eq ""} { continue }
            # not where its vias from both rows would stand closer than a pad
            set close 0
            foreach p [dict get $taps $net] {
                foreach q [dict get $taps $net] {
                    if {[lindex $p 3] == $ra && [lindex $q 3] == $rb && abs([lindex $p 0] - [lindex $q 0]) < 0.6} { set close 1 }
                }
            }
            if {$close} { continue }
            set a [expr {min($a, [lindex $o 1])}]
            if {$a < $end + 0.21} { continue }
            set end [expr {max($b, [lindex $o 2])}]
            dict lappend shared $ra [list $net $a $end]
        }
    }
    set out {}
    dict for {r list} $spans {
        set ends {}
        set own [lmap s $list {
            set net [lindex $s 0]
            set up [expr {$r % 4 == 2 && [dict exists $shared [expr {$r - 1}]]}]
            set low [expr {$r % 4 == 1 && [dict exists $shared $r]}]
            if {($up && [lsearch -index 0 [dict get $shared [expr {$r - 1}]] $net] >= 0) ||
                ($low && [lsearch -index 0 [dict get $shared $r] $net] >= 0)} {
                if {$up} { dict lappend out $r [list $net -1 0 0] }
                continue
            }
            set s
        }]
        foreach s [lsort -real -index 1 $own] {
            lassign $s net a b
            set t 0
            while {$t < [llength $ends] && [lindex $ends $t] + 0.21 > $a} { incr t }
            if {$t == [llength $ends]} { lappend ends $b } else { lset ends $t $b }
            dict lappend out $r [list $net $t $a $b]
        }
        if {[dict exists $shared $r] && $r % 4 == 1} {
            foreach s [dict get $shared $r] { dict lappend out $r [list [lindex $s 0] [llength $ends] {*}[lrange $s 1 2]] }
        }
    }
    return $out
}
# gate track t from the poly contacts; a shared track keeps 0.03 um more, so that the upper
# row's stubs clear the lower row's pads on track 0
proc gate_off {trk r t} {
    variable pitch
    set extra [expr {[dict exists $trk [expr {$r + 1}]] && [lsearch -index 1 [dict get $trk [expr {$r + 1}]] -1] >= 0 && $t == [ntracks $trk $r] - 1 ? 0.03 : 0.0}]
    return [expr {0.075 + $t * $pitch + $extra}]
}
proc ntracks {trk r} {
    if {![dict exists $trk $r]} { return 0 }
    return [expr {1 + [tcl::mathfunc::max -1 {*}[lmap t [dict get $trk $r] {lindex $t 1}]]}]
}

# ---- rows in y ----
# Returns per row {yc hw ...}, the rails {net y1 y2}, the well edge in each channel and the
# height. Sd track t lies t pitches past the diffusion contacts.
proc stack {rows trk} {
    variable pitch
    variable rail_h
    set rails [list [list [supply [lindex $rows 0 0]] 0.0 $rail_h]]
    set place {}
    set edges {}
    set n [llength $rows]
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $rows $k] type contacts gates
        set hw [expr {max(0.15, [tcl::mathfunc::max {*}[lmap g $gates {lindex $g 2}]] / 2.0)}]
        set up [expr {$k % 2 == 0}]
        set ts [ntracks $trk [expr {2 * $k + ($up ? 0 : 1)}]]
        set tg [ntracks $trk [expr {2 * $k + ($up ? 1 : 0)}]]
        # reach from yc of the sd metal, the poly contacts, the outer gate track, the gate metal
        set sd_metal [expr {$ts ? max(($ts - 1) * $pitch + 0.105, 0.225) : 0.08}]
        set pad [expr {$hw + 0.22}]
        set region [expr {2 * $k + ($up ? 1 : 0)}]
        set track [expr {$tg ? $pad + [gate_off $trk $region [expr {$tg - 1}]] : $pad}]
        set metal [expr {$tg ? max($track + 0.105, $pad + 0.24) : $pad + 0.08}]
        if {$up} {
            set rail_top [lindex $rails end 2]
            set yc [expr {max($rail_top + 0.18 + $sd_metal, $rail_top + 0.32 + $hw)}]
            lappend place [list $yc $hw $track $metal $pad]
            if {$k == $n - 1} { set height [expr {$yc + max($metal, $pad + 0.15) + 0.15}] }
            continue
        }
        # gate channel: tracks a pitch apart, Metal1 and poly contacts clear
        lassign [lindex $place end] lyc lhw ltrack lmetal lpad
        set yc [expr {max($lyc + $ltrack + $pitch + $track, $lyc + $lmetal + 0.18 + $metal, $lyc + $lpad + 0.48 + $pad)}]
        lappend place [list $yc $hw $track $metal $pad]
        dict set edges [expr {$k - 1}] [expr {($lyc + $lhw + $yc - $hw) / 2}]
        # rail channel: one rail, or one a side with the well edge between them
        set r0 [expr {max($yc + $sd_metal + 0.18, $yc + $hw + 0.32)}]
        lappend rails [list [supply $type] $r0 [expr {$r0 + $rail_h}]]
        dict set edges $k [expr {$r0 + $rail_h / 2}]
        if {$k == $n - 1} {
            set height [expr {$r0 + $rail_h}]
        } elseif {[set next [lindex $rows [expr {$k + 1}] 0]] ne $type} {
            set r1 [expr {$r0 + $rail_h + 0.62}]
            lappend rails [list [supply $next] $r1 [expr {$r1 + $rail_h}]]
            dict set edges $k [expr {$r0 + $rail_h + 0.31}]
        }
    }
    return [list $place $rails $edges $height]
}

# ---- one cell ----
proc build {cell n width ports} {
    variable rows
    variable pitch
    variable rail_h
    set specs [expr {$n == 1 ? $rows : [lreverse $rows]}]
    set all {}
    foreach spec $specs { lappend all {*}[fold [lindex $spec 0] [lrange $spec 1 end] $n $width] }
    set taps [taps $all]
    variable jogs {}
    set nreg [expr {2 * [llength $all]}]
    set cols [columns $taps $nreg $width $ports]
    set trk [tracks $taps $cols $width]
    lassign [stack $all $trk] place rails edges height
    load $cell
    box values 0 0 0 0

    # devices
    set k 0
    foreach row $all {
        lassign $row type contacts gates
        lassign [lindex $place $k] yc hw
        set s [expr {$k % 2 == 0 ? 1 : -1}]
        set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
        # each finger's diffusion runs 0.23 um past its gate, the contacts' pads join them
        foreach g $gates {
            lassign $g x net w
            rect $diff [expr {$x - 0.295}] [expr {$yc - $w / 2}] [expr {$x + 0.295}] [expr {$yc + $w / 2}]
        }
        foreach c $contacts {
            set x [lindex $c 0]
            rect $diff [expr {$x - 0.15}] [expr {$yc - 0.15}] [expr {$x + 0.15}] [expr {$yc + 0.15}]
            rect ${diff}c [expr {$x - 0.08}] [expr {$yc - 0.08}] [expr {$x + 0.08}] [expr {$yc + 0.08}]
            rect metal1 [expr {$x - 0.13}] [expr {$yc - 0.08}] [expr {$x + 0.13}] [expr {$yc + 0.08}]
        }
        set yp [expr {$yc + $s * ($hw + 0.22)}]
        set prev {}
        foreach g $gates {
            lassign $g x net w
            set yf [expr {$yc - $s * ($w / 2 + 0.18)}]
            rect poly [expr {$x - 0.065}] [expr {min($yf, $yp)}] [expr {$x + 0.065}] [expr {max($yf, $yp)}]
            rect poly [expr {$x - 0.15}] [expr {$yp - 0.15}] [expr {$x + 0.15}] [expr {$yp + 0.15}]
            rect pc [expr {$x - 0.08}] [expr {$yp - 0.08}] [expr {$x + 0.08}] [expr {$yp + 0.08}]
            set x1 [expr {$prev ne "" && [lindex $prev 1] eq $net ? [lindex $prev 0] : $x}]
            rect metal1 [expr {$x1 - 0.13}] [expr {$yp - 0.08}] [expr {$x + 0.13}] [expr {$yp + 0.08}]
            set prev $g
        }
        dict set rowinfo $k [list $yc $yp $s]
        incr k
    }

    # nwell over every pmos row, to the channels' well edges
    set last [expr {[llength $all] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        if {[lindex $all $k 0] ne "p"} { continue }
        set lo [expr {$k == 0 ? 0 : [dict get $edges [expr {$k - 1}]]}]
        set hi [expr {$k == $last ? $height : [dict get $edges $k]}]
        rect nwell 0 $lo $width $hi
    }

    # rails, tapped except at the edges
    foreach r $rails {
        lassign $r net y1 y2
        rect metal1 0 $y1 $width $y2
        if {$y1 < 0.01 || $y2 > $height - 0.01} { continue }
        set tap [expr {$net eq "vss" ? "psd" : "nsd"}]
        # an n tap keeps 0.24 um inside the well's side edges
        set inset [expr {$net eq "vss" ? 0.105 : 0.25}]
        rect $tap $inset $y1 [expr {$width - $inset}] $y2
        rect [string index $tap 0]sc [expr {$inset + 0.2}] [expr {($y1 + $y2) / 2 - 0.08}] [expr {$width - $inset - 0.2}] [expr {($y1 + $y2) / 2 + 0.08}]
    }

    # tracks; a shared track serves the upper row's taps too
    dict for {r list} $trk {
        set k [expr {$r / 2}]
        lassign [dict get $rowinfo $k] yc yp s
        set sd [expr {($r % 2 == 0) == ($k % 2 == 0)}]
        foreach tr $list {
            lassign $tr net t a b
            if {$t < 0} { continue }
            set y [expr {$sd ? $yc - $s * $pitch * $t : $yp + $s * [gate_off $trk $r $t]}]
            rect metal2 $a [expr {$y - 0.1}] $b [expr {$y + 0.1}]
            dict set ty $net $r $y
        }
    }
    dict for {r list} $trk {
        foreach tr $list {
            if {[lindex $tr 1] < 0} { dict set ty [lindex $tr 0] $r [dict get $ty [lindex $tr 0] [expr {$r - 1}]] }
        }
    }

    # taps
    dict for {net list} $taps {
        foreach t $list {
            lassign $t x kind k r
            lassign [dict get $rowinfo $k] yc yp s
            set y0 [expr {$kind eq "sd" ? $yc : $yp}]
            set dir [expr {$kind eq "sd" ? -$s : $s}]
            if {$net in {avdd vss}} {
                # straight to the nearest rail
                set best {}
                foreach rl $rails {
                    lassign $rl rn y1 y2
                    set ym [expr {($y1 + $y2) / 2}]
                    if {$rn eq $net && ($ym - $y0) * $dir > 0 && ($best eq "" || abs($ym - $y0) < abs($best - $y0))} { set best $ym }
                }
                rect metal1 [expr {$x - 0.08}] [expr {min($y0, $best)}] [expr {$x + 0.08}] [expr {max($y0, $best)}]
                continue
            }
            if {![dict exists $trk $r]} { continue }
            set tr [lsearch -inline -index 0 [dict get $trk $r] $net]
            if {$tr eq ""} { continue }
            set t [lindex $tr 1]
            if {$kind eq "g"} {
                # a pad of 0.09 um2 on the poly contact, the via on its outer half
                set y [dict get $ty $net $r]
                set ya [expr {$y0 - $dir * 0.08}]
                set yb [expr {$y0 + $dir * max(0.24, abs($y - $y0) + 0.105)}]
                rect metal1 [expr {$x - 0.15}] [expr {min($ya, $yb)}] [expr {$x + 0.15}] [expr {max($ya, $yb)}]
            } else {
                set y [expr {$y0 + $dir * $pitch * $t}]
                set yb [expr {$y + $dir * ($t ? 0.105 : 0.225)}]
                rect metal1 [expr {$x - 0.08}] [expr {min($y0, $y)}] [expr {$x + 0.08}] [expr {max($y0, $y)}]
                rect metal1 [expr {$x - 0.145}] [expr {min($y - $dir * 0.105, $yb)}] [expr {$x + 0.145}] [expr {max($y - $dir * 0.105, $yb)}]
            }
            rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
    # columns, and the supplies' vias to every rail
    foreach r $rails {
        lassign $r net y1 y2
        set x [lindex [dict get $cols $net] 0 2]
        set y [expr {($y1 + $y2) / 2}]
        dict set ty $net rail$y1 $y
        set x1 [expr {min(max($x - 0.36, 0.105), $width - 0.825)}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect metal2 $x1 [expr {$y - 0.1}] [expr {$x1 + 0.72}] [expr {$y + 0.1}]
    }
    dict for {net parts} $cols {
        foreach c $parts {
            lassign $c lo hi x cw
            set ys {}
            dict for {r y} [dict get $ty $net] {
                if {![string is integer $r] || ($lo <= $r && $r <= $hi)} { lappend ys $y }
            }
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
            set port [dict exists $ports $net]
            if {$port && $lo < 0} { set y1 0 }
            if {$port && $hi >= $nreg} { set y2 $height }
            rect metal3 [expr {$x - $cw / 2}] $y1 [expr {$x + $cw / 2}] $y2
            foreach y $ys { rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
            if {$port && ($lo < 0 || $hi >= $nreg)} {
                set ye [expr {$lo < 0 ? 0 : $height - 0.30}]
                dict set pins $net [list metal3 [expr {$x - $cw / 2}] $ye [expr {$x + $cw / 2}] [expr {$ye + 0.30}]]
            }
        }
    }
    foreach net {avdd vss} {
        set r [lsearch -inline -index 0 $rails $net]
        dict set pins $net [list metal1 0 [lindex $r 1] 0.5 [lindex $r 2]]
    }
    set i 1
    foreach net {d ck ckb gp gn avdd vss} {
        lassign [dict get $pins $net] layer x1 y1 x2 y2
        box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
        label $net c $layer
        port make $i
        incr i
    }
    select clear
    return [list height $height rails $rails pins $pins rows [llength $all]]
}

}

# ---- the cells ----
# ports: net {edge {x1 x2}}
set drv_lsb_info [drv::build drv_lsb 1 6.18 {
    gp {top {1.49 1.79}} gn {top {4.39 4.69}}
    ck {bottom {0.30 5.88}} ckb {bottom {0.30 5.88}} d {bottom {0.30 5.88}}
}]
set drv_msb_info [drv::build drv_msb 16 12.36 {
    gp {top {7.67 7.97}} gn {top {10.57 10.87}}
    ck {top {0.50 6.00}} ckb {top {0.50 6.00}} d {bottom {0.30 12.06}}
}]

# full-width rails of each cell, {net y1 y2 ...}, for the row
namespace eval steer_driver {
    variable lsb_rails [concat {*}[dict get $::drv_lsb_info rails]]
    variable msb_rails [concat {*}[dict get $::drv_msb_info rails]]
}
