# ==============================================================================
# steer_driver.tcl: compact switch drivers drv_lsb and drv_msb
# ==============================================================================
snap internal

namespace eval drv {

# ---- pitches and clearances (um) ----
variable pitch   0.57           ;# contact to contact, gate halfway
variable edge    0.50           ;# side edge to the first contact
variable rail_h  0.30
variable track   0.40           ;# channel tracks
variable clear   0.28           ;# diffusion edge to the nearest track
variable far     0.34           ;# rail to diffusion (gate to tap 0.33)
variable far_pad 0.66           ;# rail to diffusion across an outer gate pad

# ---- pairs of rows ----
# A pair is a p row over an n row in its own frame (flipped pairs are drawn upside down),
# slots alternating contact and gate from the left edge. A contact slot holds its net,
# - for none or ~net for a junction left uncontacted; a gate slot device:net:w or -.
# outer: gates contacted outside the pair, beyond the n row, {slot dx}.
# tracks: a fixed channel order, net track. Pair c keeps track 1 free between gn and gp,
# which swing apart and coupled 0.61 fF on neighbouring tracks.
variable lsb_pairs {
    {name a flip 0 outer {{11 0} {13 0}}
     p {d xtp:ck:0.3 m - mb xi1p:m:0.4 avdd xpf:ck:0.15 f - sx xcx:ckb:0.15 sx
        xpx:ck:0.3 avdd xpy:ck:0.3 sy xcy:ckb:0.15 sy}
     n {d xtn:ckb:0.3 m - mb xi1n:m:0.3 vss xft:ck:0.4 f - sx xex:ex:0.4 f xey:ey:0.4 sy
        - - - -}}
    {name b flip 1 outer {{1 -0.155} {17 0.155}}
     p {gpc xb2p:gpb:0.2 avdd xe1p:gpc:0.6 ~ex1 xe2p:mb:0.6 ex - m2 xi2p:mb:0.4 avdd -
        ey xf2p:m2:0.6 ~ey1 xf1p:gnc:0.6 avdd xb4p:gnb:0.2 gnc}
     n {gpc xb2n:gpb:0.15 vss xe4n:gpc:0.15 ex xe3n:mb:0.15 vss - m2 xi2n:mb:0.3 vss -
        vss xf3n:m2:0.15 ey xf4n:gnc:0.15 vss xb4n:gnb:0.15 gnc}}
    {name c flip 0 outer {} tracks {gn 0 gp 2 sx 3 sy 4}
     p {gpb xb1p:gp:0.2 avdd xgpa:sx:1.0 gp xgpb:gn:0.6 avdd xrx:gn:0.3 sx - sy
        xry:gp:0.3 avdd xgnb:gp:0.6 gn xgna:sy:1.0 avdd xb3p:gn:0.2 gnb}
     n {gpb xb1n:gp:0.15 vss xgpu:sx:0.4 ~qp xgpt:gn:0.4 gp - - - - - gn xgnt:gp:0.4 ~qn
        xgnu:sy:0.4 vss xb3n:gn:0.15 gnb}}
}

# ---- spines ----
# Nets leave a pair on a vertical Metal2 spine: net x anchors, an anchor being a contact
# via {cn|cp pair slot ?tall?}, the net's channel trunk {ch pair}, an outer gate pad {on
# pair slot} or the pin {pin bottom|top ?m3?}. A tall contact pad grows away from the
# channel rather than sideways; an m3 pin runs on Metal3 from the trunk to the edge.
# sx and sy are marked m3: they cross pair b on Metal3, since on Metal2 they ran the
# cell's height at minimum space beside ex and ey (1.2 to 1.3 fF each) and were the
# slowest nodes of the LSB path.
# Shapes are kept as {layer net x1 y1 x2 y2} and checked before they are painted.
variable lsb_spines {
    {d   0.65 {{cn a 0 tall} {cp a 0 tall} {pin bottom}}}
    {m   1.07 {{ch a} {cp a 2 tall}}}
    {mb  1.64 {{cn a 4} {cp a 4} {ch b}}}
    {f   2.64 {{ch a} {cp a 8}}}
    {ck  2.21 {{ch a} {pin bottom}}}
    {ckb 5.45 {{ch a} {pin bottom}}}
    {sx  3.21 {{cn a 10} {cp a 10} {ch c}} m3}
    {ex  3.76 {{on a 11} {ch b}}}
    {ey  4.42 {{on a 13} {ch b} {cn b 14}}}
    {sy  5.01 {{ch a} {cp a 16} {ch c}} m3}
    {ex  2.21 {{ch b} {cp b 6}}}
    {m2  2.72 {{ch b} {cp b 8}}}
    {gpb 0.63 {{cn c 0} {cp c 0} {on b 1}}}
    {gnb 5.50 {{cn c 18} {cp c 18} {on b 17}}}
    {gp  1.64 {{ch c} {cp c 4} {pin top}}}
    {gp  2.21 {{ch c} {cn c 6}}}
    {gn  4.54 {{ch c} {cp c 14} {pin top}}}
}

# ---- slots ----
proc slot_x {i} {
    variable pitch
    variable edge
    return [expr {$edge + $i * $pitch / 2.0}]
}
# no contact: - where there is no diffusion, ~node for a junction left uncontacted
proc open_slot {tok} { return [expr {$tok eq "-" || [string match ~* $tok]}] }
proc parse {tok} {
    if {[open_slot $tok]} { return {} }
    return [split $tok :]
}
proc row_width {toks} {
    # a contact pad is 0.3 tall
    set w 0.3
    for {set i 1} {$i < [llength $toks]} {incr i 2} {
        set g [parse [lindex $toks $i]]
        if {[llength $g]} { set w [expr {max($w, [lindex $g 2])}] }
    }
    return $w
}

# ---- channel routing ----
# Terminals {kind x}: n and p stubs from contacts, gn gp gs gate pads (n only, p only,
# shared), v a via to the net's spine. A net takes one track for all its terminals, the
# lowest whose shapes clear every net placed before it.
proc net_shapes {net terms t geo} {
    variable track
    set ycn  [dict get $geo ycn]
    set ycp  [dict get $geo ycp]
    set ntop [dict get $geo ntop]
    set pbot [dict get $geo pbot]
    set y [expr {[dict get $geo ytrack] + $t * $track}]
    set out {}
    set xs [lmap term $terms {lindex $term 1}]
    set xa [tcl::mathfunc::min {*}$xs]
    set xb [tcl::mathfunc::max {*}$xs]
    if {$xb > $xa} { lappend out [list metal1 $net [expr {$xa - 0.08}] [expr {$y - 0.08}] [expr {$xb + 0.08}] [expr {$y + 0.08}]] }
    # via pads on the trunk closer than a notch allows become one
    set vx [lsort -real -unique [lmap term $terms {expr {[lindex $term 0] in {v pv nv} ? [lindex $term 1] : [continue]}}]]
    set runs {}
    foreach x $vx {
        if {[llength $runs] && $x - [lindex $runs end 1] < 0.48} { lset runs end 1 $x } else { lappend runs [list $x $x] }
    }
    foreach r $runs {
        lassign $r x1 x2
        lappend out [list metal1 $net [expr {$x1 - 0.145}] [expr {$y - 0.105}] [expr {$x2 + 0.145}] [expr {$y + 0.105}]]
    }
    foreach term $terms {
        lassign $term kind x
        switch $kind {
            n { lappend out [list metal1 $net [expr {$x - 0.08}] $ycn [expr {$x + 0.08}] [expr {$y + 0.08}]] }
            p { lappend out [list metal1 $net [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] $ycp] }
            pv - nv {
                set yc [expr {$kind eq "pv" ? $ycp : $ycn}]
                lappend out [list metal1 $net [expr {$x - 0.16}] [expr {$yc - 0.145}] [expr {$x + 0.16}] [expr {$yc + 0.145}]]
                lappend out [list via1 $net [expr {$x - 0.10}] [expr {$yc - 0.10}] [expr {$x + 0.10}] [expr {$yc + 0.10}]]
                # 0.144 um2 of Metal2 at least (M2.d)
                set ya [expr {min($y, $yc) - 0.145}]
                set yb [expr {max($y, $yc) + 0.145}]
                if {$yb - $ya < 0.72} { set ya [expr {($ya + $yb) / 2 - 0.36}]; set yb [expr {$ya + 0.72}] }
                lappend out [list metal2 $net [expr {$x - 0.10}] $ya [expr {$x + 0.10}] $yb]
                lappend out [list via1 $net [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]]
            }
            v {
                lappend out [list via1 $net [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]]
                lappend out [list metal2 $net [expr {$x - 0.10}] [expr {$y - 0.145}] [expr {$x + 0.10}] [expr {$y + 0.145}]]
            }
            default {
                lappend out [list metal1 $net [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]]
                lappend out [list poly $net [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]]
                lappend out [list pc $net [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]]
                if {$kind eq "gn"} { lappend out [list poly $net [expr {$x - 0.065}] $ntop [expr {$x + 0.065}] $y] }
                if {$kind eq "gp"} { lappend out [list poly $net [expr {$x - 0.065}] $y [expr {$x + 0.065}] $pbot] }
            }
        }
    }
    return $out
}
# two shape lists closer than a layer's spacing on different nets
proc clash {a b} {
    foreach s $a {
        lassign $s la na ax1 ay1 ax2 ay2
        if {$la eq "via1"} {
            foreach r $b {
                lassign $r lb nb bx1 by1
                if {$lb eq "via1" && $na ne $nb && hypot($ax1 - $bx1, $ay1 - $by1) < 0.42} { return [list $s $r] }
            }
            continue
        }
        if {$la ni {metal1 poly metal2}} { continue }
        set gap [dict get {metal1 0.18 poly 0.18 metal2 0.21} $la]
        foreach r $b {
            lassign $r lb nb bx1 by1 bx2 by2
            if {$la ne $lb || $na eq $nb} { continue }
            if {$bx1 < $ax2 + $gap - 1e-6 && $ax1 < $bx2 + $gap - 1e-6 &&
                $by1 < $ay2 + $gap - 1e-6 && $ay1 < $by2 + $gap - 1e-6} { return [list $s $r] }
        }
    }
    return {}
}
proc span {terms} {
    set xs [lmap t $terms {lindex $t 1}]
    return [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
}
proc route_channel {nets fixed geo ntracks {prefer {}}} {
    set items [lsort -real -decreasing -index 0 [lmap {n t} $nets {list [span $t] $n $t}]]
    # orders tried: longest trunk first, then shuffles from a fixed seed
    expr {srand(11)}
    for {set try 0} {$try < 60} {incr try} {
        set placed $fixed
        set tracks {}
        set ok 1
        foreach item $items {
            lassign $item len net terms
            set done 0
            set first [expr {[dict exists $prefer $net] ? [dict get $prefer $net] : 0}]
            set last [expr {[dict exists $prefer $net] ? $first + 1 : $ntracks}]
            for {set t $first} {$t < $last} {incr t} {
                set s [net_shapes $net $terms $t $geo]
                if {![llength [clash $s $placed]]} {
                    lappend placed {*}$s
                    dict set tracks $net $t
                    set done 1
                    break
                }
            }
            if {!$done} { set ok 0; break }
        }
        if {$ok} { return [list $tracks [lrange $placed [llength $fixed] end]] }
        if {[llength $prefer]} { break }
        set items [lmap i [lsort -real -index 0 [lmap i $items {list [expr {rand()}] $i}]] {lindex $i 1}]
    }
    return -code error "no tracks"
}

# ---- terminals of a pair ----
proc gate_at {toks i} { return [parse [lindex $toks $i]] }
proc outer_dx {pr i} {
    foreach o [dict get $pr outer] { if {[lindex $o 0] == $i} { return [lindex $o 1] } }
    return ""
}
proc terminals {pr spines {drops 0}} {
    set name [dict get $pr name]
    set taken {}
    foreach sp $spines {
        foreach an [lindex $sp 2] { if {[lindex $an 0] in {cn cp}} { dict set taken [lrange $an 0 2] 1 } }
    }
    set nets {}
    set bridges {}
    foreach row {n p} {
        set toks [dict get $pr $row]
        set supply [expr {$row eq "n" ? "vss" : "avdd"}]
        # bridged groups: neighbouring contacts of one net across a gate
        set groups {}
        for {set i 0} {$i < [llength $toks]} {incr i 2} {
            set net [lindex $toks $i]
            if {[open_slot $net]} { continue }
            if {$i >= 2 && [lindex $toks [expr {$i - 2}]] eq $net && [llength [gate_at $toks [expr {$i - 1}]]] && $net ne $supply} {
                lset groups end [linsert [lindex $groups end] end $i]
                lappend bridges [list $row [expr {$i - 2}] $i $net]
            } else {
                lappend groups [list $i]
            }
        }
        foreach g $groups {
            set net [lindex $toks [lindex $g 0]]
            if {$net eq $supply} { continue }
            if {[llength [lmap i $g {expr {[dict exists $taken [list c$row $name $i]] ? 1 : [continue]}}]]} { continue }
            dict lappend nets $net [list $row [slot_x [lindex $g 0]]]
        }
    }
    # a p contact above an n contact of its net reaches the trunk on Metal2, so that the
    # gates beside it keep their pads
    if {$drops == 2} {
        # or every contact does
        dict for {net terms} $nets {
            dict set nets $net [lmap t $terms {expr {[lindex $t 0] in {n p} ? [list [lindex $t 0]v [lindex $t 1]] : $t}}]
        }
    } elseif {$drops} {
        dict for {net terms} $nets {
            set xn [lmap t $terms {expr {[lindex $t 0] eq "n" ? [lindex $t 1] : [continue]}}]
            dict set nets $net [lmap t $terms {
                expr {[lindex $t 0] eq "p" && [lindex $t 1] in $xn ? [list pv [lindex $t 1]] : $t}
            }]
        }
    }
    set ptoks [dict get $pr p]
    set ntoks [dict get $pr n]
    for {set i 1} {$i < [llength $ptoks]} {incr i 2} {
        set gp [gate_at $ptoks $i]
        set gn [gate_at $ntoks $i]
        set x [slot_x $i]
        set outer [expr {[outer_dx $pr $i] ne ""}]
        if {[llength $gp] && [llength $gn] && [lindex $gp 1] eq [lindex $gn 1]} {
            if {!$outer} { dict lappend nets [lindex $gp 1] [list gs $x] }
            continue
        }
        if {[llength $gn] && !$outer} { dict lappend nets [lindex $gn 1] [list gn $x] }
        if {[llength $gp]} { dict lappend nets [lindex $gp 1] [list gp $x] }
    }
    foreach sp $spines {
        lassign $sp net x anchors
        if {[lsearch -exact $anchors [list ch $name]] >= 0} { dict lappend nets $net [list v $x] }
    }
    return [list $nets $bridges]
}

proc to_metal2 {nets moved} {
    foreach net $moved {
        if {![dict exists $nets $net]} { continue }
        dict set nets $net [lmap t [dict get $nets $net] {expr {[lindex $t 0] in {n p} ? [list [lindex $t 0]v [lindex $t 1]] : $t}}]
    }
    return $nets
}

# ---- one pair in its own frame ----
# Frame y runs from the rail below (0) to the rail above (h), n row at the bottom.
proc frame {pr nets {passing {}}} {
    variable far
    variable far_pad
    set wn [row_width [dict get $pr n]]
    set wp [row_width [dict get $pr p]]
    set nfar [expr {[llength [dict get $pr outer]] ? $far_pad : $far}]
    set ntop [expr {$nfar + $wn}]
    # where no track order works, nets move their contacts onto Metal2 one by one
    set movable [lsort -command {apply {{a b} {expr {[llength [lindex $b 1]] - [llength [lindex $a 1]]}}}} [lmap {n t} $nets {list $n $t}]]
    for {set tries 0} {$tries <= [llength $movable]} {incr tries} {
        if {$tries > 0} {
            set net [lindex $movable [expr {$tries - 1}] 0]
            dict set nets $net [lmap t [dict get $nets $net] {expr {[lindex $t 0] in {n p} ? [list [lindex $t 0]v [lindex $t 1]] : $t}}]
        }
        set res [frame_try $pr $nets $passing $wn $wp $nfar $ntop]
        if {[llength $res]} { return [list {*}$res [lmap m [lrange $movable 0 [expr {$tries - 1}]] {lindex $m 0}]] }
    }
    error "steer_driver: pair [dict get $pr name] does not route"
}
proc frame_try {pr nets passing wn wp nfar ntop} {
    variable clear
    variable far
    variable track
    set ptoks [dict get $pr p]
    set ntoks [dict get $pr n]
    # a pair's own track order, where given, fixes its channel
    set prefer [expr {[dict exists $pr tracks] ? [dict get $pr tracks] : {}}]
    set low [expr {[llength $prefer] ? [tcl::mathfunc::max {*}[dict values $prefer]] + 1 : 2}]
    for {set ntracks $low} {$ntracks <= 7} {incr ntracks} {
        set pbot [expr {$ntop + 2 * $clear + ($ntracks - 1) * $track}]
        set h [expr {$pbot + $wp + $far}]
        set geo [dict create ycn [expr {$ntop - 0.15}] ycp [expr {$pbot + 0.15}] ntop $ntop pbot $pbot \
            ytrack [expr {$ntop + $clear}] wn $wn wp $wp nfar $nfar h $h ntracks $ntracks]
        # fixed in the channel: spines crossing it, shared gates' poly, outer gates' end caps
        set fixed [lmap x $passing {list metal2 [lindex $x 0] [expr {[lindex $x 1] - 0.10}] -1.0 [expr {[lindex $x 1] + 0.10}] [expr {$h + 1.0}]}]
        for {set i 1} {$i < [llength $ptoks]} {incr i 2} {
            set gp [gate_at $ptoks $i]
            set gn [gate_at $ntoks $i]
            set x [slot_x $i]
            if {[llength $gp] && [llength $gn] && [lindex $gp 1] eq [lindex $gn 1]} {
                lappend fixed [list poly [lindex $gp 1] [expr {$x - 0.065}] $ntop [expr {$x + 0.065}] $pbot]
            } elseif {[outer_dx $pr $i] ne "" && [llength $gn]} {
                lappend fixed [list poly [lindex $gn 1] [expr {$x - 0.065}] $ntop [expr {$x + 0.065}] [expr {$ntop + 0.18}]]
            }
        }
        if {![catch {route_channel $nets $fixed $geo $ntracks $prefer} res]} {
            lassign $res tracks routed
            dict set geo tracks $tracks
            return [list $geo $routed]
        }
    }
    return {}
}

# devices, contacts, supply stubs and bridges of a pair, in its frame
proc pair_shapes {pr geo bridges} {
    set out {}
    dict with geo {}
    foreach row {n p} {
        set toks [dict get $pr $row]
        set diff [expr {$row eq "n" ? "ndiff" : "pdiff"}]
        set supply [expr {$row eq "n" ? "vss" : "avdd"}]
        set yc [expr {$row eq "n" ? $ycn : $ycp}]
        for {set i 1} {$i < [llength $toks]} {incr i 2} {
            set g [gate_at $toks $i]
            if {![llength $g]} { continue }
            lassign $g dev net w
            set x [slot_x $i]
            if {$row eq "n"} {
                lappend out [list $diff dev [expr {$x - 0.295}] [expr {$ntop - $w}] [expr {$x + 0.295}] $ntop]
                set y1 [expr {$ntop - $w - 0.18}]
                set y2 [expr {$ntop + 0.18}]
                if {[outer_dx $pr $i] ne ""} { set y1 [expr {$nfar - 0.31}] }
            } else {
                lappend out [list $diff dev [expr {$x - 0.295}] $pbot [expr {$x + 0.295}] [expr {$pbot + $w}]]
                set y1 [expr {$pbot - 0.18}]
                set y2 [expr {$pbot + $w + 0.18}]
            }
            lappend out [list poly $net [expr {$x - 0.065}] $y1 [expr {$x + 0.065}] $y2]
            # the outer gate's pad
            if {$row eq "n" && [set dx [outer_dx $pr $i]] ne ""} {
                set xp [expr {$x + $dx}]
                set yp [expr {$nfar - 0.31}]
                lappend out [list poly $net [expr {$xp - 0.15}] [expr {$yp - 0.15}] [expr {$xp + 0.15}] [expr {$yp + 0.15}]]
                lappend out [list pc $net [expr {$xp - 0.08}] [expr {$yp - 0.08}] [expr {$xp + 0.08}] [expr {$yp + 0.08}]]
                lappend out [list metal1 $net [expr {$xp - 0.13}] [expr {$yp - 0.08}] [expr {$xp + 0.13}] [expr {$yp + 0.08}]]
            }
        }
        for {set i 0} {$i < [llength $toks]} {incr i 2} {
            set net [lindex $toks $i]
            if {[open_slot $net]} { continue }
            set x [slot_x $i]
            lappend out [list $diff dev [expr {$x - 0.15}] [expr {$yc - 0.15}] [expr {$x + 0.15}] [expr {$yc + 0.15}]]
            lappend out [list ${diff}c $net [expr {$x - 0.08}] [expr {$yc - 0.08}] [expr {$x + 0.08}] [expr {$yc + 0.08}]]
            lappend out [list metal1 $net [expr {$x - 0.08}] [expr {$yc - 0.13}] [expr {$x + 0.08}] [expr {$yc + 0.13}]]
            if {$net eq $supply} {
                set ye [expr {$row eq "n" ? -0.15 : $h + 0.15}]
                lappend out [list metal1 $net [expr {$x - 0.08}] [expr {min($yc, $ye)}] [expr {$x + 0.08}] [expr {max($yc, $ye)}]]
            }
        }
    }
    # shared gates run across the channel
    set ptoks [dict get $pr p]
    set ntoks [dict get $pr n]
    for {set i 1} {$i < [llength $ptoks]} {incr i 2} {
        set gp [gate_at $ptoks $i]
        set gn [gate_at $ntoks $i]
        if {[llength $gp] && [llength $gn] && [lindex $gp 1] eq [lindex $gn 1]} {
            set x [slot_x $i]
            lappend out [list poly [lindex $gp 1] [expr {$x - 0.065}] $ntop [expr {$x + 0.065}] $pbot]
        }
    }
    foreach b $bridges {
        lassign $b row i j net
        set yc [expr {$row eq "n" ? $ycn : $ycp}]
        lappend out [list metal1 $net [slot_x $i] [expr {$yc - 0.08}] [slot_x $j] [expr {$yc + 0.08}]]
    }
    return $out
}

# ---- one cell ----
proc build {cell width pairs spines {drops 0} {moved {}}} {
    variable rail_h
    set shapes {}

    # pairs bottom up, each on the rail below it
    set y0 $rail_h
    set rails [list [list vss 0.0 $rail_h 0]]
    set frames {}
    set k 0
    # spines crossing each pair, which its channel must keep clear
    set index {}
    set k 0
    foreach pr $pairs { dict set index [dict get $pr name] $k; incr k }
    set cross {}
    foreach sp $spines {
        lassign $sp net x anchors
        set ks {}
        set lng 0
        foreach an $anchors {
            if {[lindex $an 0] eq "pin"} {
                if {[lindex $an 2] eq "m3"} { continue }
                lappend ks [expr {[lindex $an 1] eq "top" ? [llength $pairs] - 1 : 0}]
            } else {
                lappend ks [dict get $index [lindex $an 1]]
            }
        }
        for {set k [tcl::mathfunc::min {*}$ks]} {$k <= [tcl::mathfunc::max {*}$ks]} {incr k} { dict lappend cross $k [list $net $x] }
    }
    set k 0
    foreach pr $pairs {
        lassign [terminals $pr $spines $drops] nets bridges
        if {[dict exists $moved [dict get $pr name]]} { set nets [to_metal2 $nets [dict get $moved [dict get $pr name]]] }
        set passing [expr {[dict exists $cross $k] ? [dict get $cross $k] : {}}]
        incr k
        lassign [frame $pr $nets $passing] geo routed
        set flip [dict get $pr flip]
        set h [dict get $geo h]
        dict set geo y0 $y0
        dict set geo flip $flip
        dict set frames [dict get $pr name] $geo
        foreach s [concat [pair_shapes $pr $geo $bridges] $routed] {
            lassign $s layer net x1 y1 x2 y2
            if {$flip} {
                lappend shapes [list $layer $net $x1 [expr {$y0 + $h - $y2}] $x2 [expr {$y0 + $h - $y1}]]
            } else {
                lappend shapes [list $layer $net $x1 [expr {$y0 + $y1}] $x2 [expr {$y0 + $y2}]]
            }
        }
        set y0 [expr {$y0 + $h}]
        set next [expr {$flip ? "vss" : "avdd"}]
        if {$k == [llength $pairs]} {
            # the top rail holds its well tap 0.24 inside the well's edge
            lappend rails [list $next $y0 [expr {$y0 + $rail_h + 0.24}] 1]
            set height [expr {$y0 + $rail_h + 0.24}]
        } else {
            lappend rails [list $next $y0 [expr {$y0 + $rail_h}] 1]
            set y0 [expr {$y0 + $rail_h}]
        }
    }

    # spines: anchors to global y
    foreach sp $spines {
        lassign $sp net x anchors
        set ys {}
        set pin ""
        set long 0
        foreach an $anchors {
            lassign $an kind name slot
            if {$kind eq "pin"} { set pin $name; set long [expr {$slot eq "m3"}]; continue }
            set geo [dict get $frames $name]
            dict with geo {}
            switch $kind {
                ch { set yl [expr {$ytrack + [dict get $tracks $net] * $drv::track}] }
                cn { set yl $ycn }
                cp { set yl $ycp }
                on { set yl [expr {$nfar - 0.31}] }
            }
            set y [expr {$flip ? $y0 + $h - $yl : $y0 + $yl}]
            lappend ys $y
            if {$kind in {cn cp on}} {
                set xc [expr {[slot_x $slot] + ($kind eq "on" ? [outer_dx [lsearch -inline -index 1 $pairs $name] $slot] : 0)}]
                # 0.09 um2 of Metal1 at least (M1.d)
                if {$kind eq "on"} {
                    set xa [expr {min($xc - 0.13, $x - 0.105)}]
                    set xb [expr {max($xc + 0.13, $x + 0.105)}]
                    if {$xb - $xa < 0.32} { set xa [expr {($xa + $xb) / 2 - 0.16}]; set xb [expr {$xa + 0.32}] }
                } elseif {[lindex $an 3] eq "tall"} {
                    # or a tall pad, away from the channel
                    set xa [expr {min($xc - 0.08, $x - 0.105)}]
                    set xb [expr {max($xc + 0.08, $x + 0.105)}]
                    set up [expr {($kind eq "cp") != $flip ? 0.30 : -0.30}]
                    lappend shapes [list metal1 $net $xa [expr {min($y, $y + $up)}] $xb [expr {max($y, $y + $up)}]]
                } else {
                    set xa [expr {min($xc - 0.08, $x - 0.16)}]
                    set xb [expr {max($xc + 0.08, $x + 0.16)}]
                }
                lappend shapes [list metal1 $net $xa [expr {$y - 0.145}] $xb [expr {$y + 0.145}]]
                lappend shapes [list via1 $net [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]]
            }
        }
        set ya [tcl::mathfunc::min {*}$ys]
        set yb [tcl::mathfunc::max {*}$ys]
        if {$pin ne "" && $long} {
            # the pin's Metal3 runs from the via stack on the trunk to the edge
            set yv [expr {$pin eq "top" ? $yb : $ya}]
            lappend shapes [list via2 $net [expr {$x - 0.10}] [expr {$yv - 0.10}] [expr {$x + 0.10}] [expr {$yv + 0.10}]]
            set ya [expr {min($ya, $yv - 0.23)}]
            set yb [expr {max($yb, $yv + 0.23)}]
            if {$pin eq "top"} {
                lappend shapes [list metal3 $net [expr {$x - 0.15}] [expr {$yv - 0.15}] [expr {$x + 0.15}] $height]
                dict set pins $net [list [expr {$x - 0.15}] [expr {$height - 0.30}] [expr {$x + 0.15}] $height]
            } else {
                lappend shapes [list metal3 $net [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] [expr {$yv + 0.15}]]
                dict set pins $net [list [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 0.30]
            }
        } elseif {$pin eq "bottom"} {
            set ya 0.40
            lappend shapes [list via2 $net [expr {$x - 0.10}] [expr {$ya - 0.10}] [expr {$x + 0.10}] [expr {$ya + 0.10}]]
            lappend shapes [list metal3 $net [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] [expr {$ya + 0.15}]]
            dict set pins $net [list [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 0.30]
        } elseif {$pin eq "top"} {
            set yb [expr {$height - 0.40}]
            lappend shapes [list via2 $net [expr {$x - 0.10}] [expr {$yb - 0.10}] [expr {$x + 0.10}] [expr {$yb + 0.10}]]
            lappend shapes [list metal3 $net [expr {$x - 0.15}] [expr {$yb - 0.15}] [expr {$x + 0.15}] $height]
            dict set pins $net [list [expr {$x - 0.15}] [expr {$height - 0.30}] [expr {$x + 0.15}] $height]
        }
        if {[lindex $sp 3] ne "m3"} {
            lappend shapes [list metal2 $net [expr {$x - 0.10}] [expr {$ya - 0.145}] [expr {$x + 0.10}] [expr {$yb + 0.145}]]
            continue
        }
        # the longest stretch between anchors runs on Metal3, clear of the Metal2 spines
        set ys [lsort -real $ys]
        set gap 0
        for {set i 1} {$i < [llength $ys]} {incr i} {
            if {[lindex $ys $i] - [lindex $ys [expr {$i - 1}]] > $gap} {
                set gap [expr {[lindex $ys $i] - [lindex $ys [expr {$i - 1}]]}]
                set y1 [lindex $ys [expr {$i - 1}]]
                set y2 [lindex $ys $i]
            }
        }
        # 0.144 um2 of Metal2 at least (M2.d)
        foreach {a b} [list [expr {$ya - 0.145}] [expr {$y1 + 0.23}] [expr {$y2 - 0.23}] [expr {$yb + 0.145}]] {
            if {$b - $a < 0.72} { set a [expr {($a + $b) / 2 - 0.36}]; set b [expr {$a + 0.72}] }
            lappend shapes [list metal2 $net [expr {$x - 0.10}] $a [expr {$x + 0.10}] $b]
        }
        foreach y [list $y1 $y2] {
            lappend shapes [list via2 $net [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]]
        }
        lappend shapes [list metal3 $net [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]]
    }

    # rails and taps; the well over every p row and the rails between them
    foreach r $rails {
        lassign $r net y1 y2 tapped
        lappend shapes [list metal1 $net 0.0 $y1 $width $y2]
        if {!$tapped} { continue }
        set tap [expr {$net eq "vss" ? "psd" : "nsd"}]
        set yt [expr {$y2 - 0.27 - ($y2 - $y1 > $rail_h + 0.01 ? 0.24 : 0.0)}]
        lappend shapes [list $tap $net 0.25 [expr {$yt - 0.03}] [expr {$width - 0.25}] [expr {$yt + 0.27}]]
        lappend shapes [list [string index $tap 0]sc $net 0.45 [expr {$yt + 0.04}] [expr {$width - 0.45}] [expr {$yt + 0.20}]]
    }
    foreach pr $pairs {
        set geo [dict get $frames [dict get $pr name]]
        dict with geo {}
        set yw [expr {$pbot - 0.31}]
        if {$flip} {
            lappend shapes [list nwell avdd 0.0 [expr {$y0 - $rail_h}] $width [expr {$y0 + $h - $yw}]]
        } else {
            lappend shapes [list nwell avdd 0.0 [expr {$y0 + $yw}] $width [expr {$y0 + $h + $rail_h + ($y0 + $h + $rail_h > $height - 0.3 ? 0.24 : 0)}]]
        }
    }
    # the rails of a net meet on a Metal2 strap at a side edge
    foreach net {vss avdd} x [list 0.205 [expr {$width - 0.205}]] {
        set ys [lmap r $rails {expr {[lindex $r 0] eq $net ? ([lindex $r 1] + [lindex $r 2]) / 2 : [continue]}}]
        foreach y $ys { lappend shapes [list via1 $net [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]] }
        lappend shapes [list metal2 $net [expr {$x - 0.10}] [expr {[tcl::mathfunc::min {*}$ys] - 0.145}] [expr {$x + 0.10}] [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]]
    }
    foreach r $rails {
        lassign $r net y1 y2
        dict set pins $net [list 0.0 $y1 0.5 $y2]
    }
    return [list $shapes $rails $height $pins $frames]
}

# ---- copies as fingers ----
# drv_msb takes each pair of drv_lsb and puts the n copies of every device side by side,
# alternately mirrored so that neighbouring copies share their end contacts; devices
# joined by an uncontacted junction are copied as one unit. The long pair is then folded
# into pairs of the cell's width.
proc units {pr} {
    set ptoks [dict get $pr p]
    set ntoks [dict get $pr n]
    set out {}
    set cur {}
    for {set i 1} {$i < [llength $ptoks]} {incr i 2} {
        lappend cur $i
        set next [expr {$i + 1}]
        if {![string match ~* [lindex $ptoks $next]] && ![string match ~* [lindex $ntoks $next]]} {
            lappend out $cur
            set cur {}
        }
    }
    return $out
}
proc copies_of {toks slots n root} {
    foreach i $slots {
        set g [gate_at $toks $i]
        if {[llength $g] && [lindex $g 0] eq "xtp"} { return $root }
    }
    return $n
}
# slot tokens of one row of a unit, k copies of n, starting with the contact at side
# (0 left, 1 right)
proc unit_row {toks slots n k side} {
    set first [expr {[lindex $slots 0] - 1}]
    set last [expr {[lindex $slots end] + 1}]
    set fwd [lrange $toks $first $last]
    set rev [lreverse $fwd]
    set seqs [expr {$side ? [list $rev $fwd] : [list $fwd $rev]}]
    set out [list [lindex $seqs 0 0]]
    for {set c 0} {$c < $n} {incr c} {
        set s [lindex $seqs [expr {$c % 2}]]
        if {$c < $k} {
            lappend out {*}[lrange $s 1 end]
        } else {
            foreach t [lrange $s 1 end] { lappend out - }
        }
    }
    return $out
}
proc joinable {a b} { return [expr {$a eq $b || $a eq "-" || $b eq "-"}] }
proc expand {pr n root} {
    set ptoks [dict get $pr p]
    set ntoks [dict get $pr n]
    set seq_p {}
    set seq_n {}
    foreach u [units $pr] {
        set kp [copies_of $ptoks $u $n $root]
        set kn [copies_of $ntoks $u $n $root]
        if {[llength [lmap i $u {expr {[llength [gate_at $ptoks $i]] || [llength [gate_at $ntoks $i]] ? 1 : [continue]}}]] == 0} { continue }
        # the side whose contacts meet the last unit's end
        set side 0
        if {[llength $seq_p]} {
            set l [expr {[lindex $u 0] - 1}]
            set r [expr {[lindex $u end] + 1}]
            if {!([joinable [lindex $seq_p end] [lindex $ptoks $l]] && [joinable [lindex $seq_n end] [lindex $ntoks $l]]) &&
                [joinable [lindex $seq_p end] [lindex $ptoks $r]] && [joinable [lindex $seq_n end] [lindex $ntoks $r]]} { set side 1 }
        }
        # the n copies of a series stack share its middle node, so it is contacted here
        set rp [lmap t [unit_row $ptoks $u $n $kp $side] {string trimleft $t ~}]
        set rn [lmap t [unit_row $ntoks $u $n $kn $side] {string trimleft $t ~}]
        if {[llength $seq_p] && [joinable [lindex $seq_p end] [lindex $rp 0]] && [joinable [lindex $seq_n end] [lindex $rn 0]]} {
            if {[lindex $seq_p end] eq "-"} { lset seq_p end [lindex $rp 0] }
            if {[lindex $seq_n end] eq "-"} { lset seq_n end [lindex $rn 0] }
            lappend seq_p {*}[lrange $rp 1 end]
            lappend seq_n {*}[lrange $rn 1 end]
        } else {
            if {[llength $seq_p]} { lappend seq_p -; lappend seq_n - }
            lappend seq_p {*}$rp
            lappend seq_n {*}$rn
        }
    }
    return [list $seq_p $seq_n]
}
# pieces of at most g gates, cut after a break where one lies near the end
proc fold {seq_p seq_n g} {
    set pieces {}
    set start 0
    set len [llength $seq_p]
    while {$start < $len - 1} {
        set end [expr {min($start + 2 * $g, $len - 1)}]
        set cut $end
        set skip 0
        if {$end < $len - 1} {
            for {set e $end} {$e > $end - 12 && $e > $start} {incr e -2} {
                if {[lindex $seq_p [expr {$e + 1}]] eq "-" && [lindex $seq_n [expr {$e + 1}]] eq "-"} { set cut $e; set skip 2; break }
            }
        }
        lappend pieces [list [lrange $seq_p $start $cut] [lrange $seq_n $start $cut]]
        set start [expr {$cut + $skip}]
    }
    return $pieces
}
# Metal2 spines of drv_msb: one a net over the pairs it has terminals in, at the free x
# nearest its terminals; pins: net {edge x1 x2}
proc plan_spines {pairs width pins {mode 2} {moved {}}} {
    set at {}
    set drops {}
    set k 0
    foreach pr $pairs {
        lassign [terminals $pr {} $mode] nets
        if {[dict exists $moved [dict get $pr name]]} { set nets [to_metal2 $nets [dict get $moved [dict get $pr name]]] }
        dict for {net terms} $nets {
            dict set at $net $k $terms
            foreach t $terms { if {[lindex $t 0] in {pv nv}} { lappend drops [list $k [lindex $t 1] $net] } }
        }
        incr k
    }
    # segments between neighbouring pairs of a net, longest first
    set want {}
    dict for {net byk} $at {
        if {$net in {avdd vss}} { continue }
        set ks [lsort -integer [dict keys $byk]]
        for {set i 0} {$i < [llength $ks] - 1} {incr i} {
            set lo [lindex $ks $i]
            set hi [lindex $ks [expr {$i + 1}]]
            set xs [lsort -real [lmap t [concat [dict get $byk $lo] [dict get $byk $hi]] {lindex $t 1}]]
            lappend want [list $net $lo $hi $xs [list 0.62 [expr {$width - 0.62}]] {}]
        }
        if {[dict exists $pins $net]} {
            lassign [dict get $pins $net] edge a b
            # the pin's via stack may sit in any pair of the net, the nearest to its edge first
            foreach kk [expr {$edge eq "top" ? [lreverse $ks] : $ks}] {
                lappend want [list $net $kk $kk [lsort -real [lmap t [dict get $byk $kk] {lindex $t 1}]] [list $a $b] $edge]
            }
        }
    }
    set want [lsort -command {apply {{a b} {
        set la [expr {[lindex $a 2] - [lindex $a 1]}]
        set lb [expr {[lindex $b 2] - [lindex $b 1]}]
        return [expr {$la < $lb ? 1 : ($la > $lb ? -1 : 0)}]
    }}} $want]
    set placed {}
    set spines {}
    foreach w $want {
        lassign $w net lo hi xs range pin
        lassign $range a b
        set xm [lindex $xs [expr {[llength $xs] / 2}]]
        set cands {}
        foreach x $xs { if {$x >= $a && $x <= $b} { lappend cands [list [expr {abs($x - $xm)}] $x] } }
        for {set x $a} {$x <= $b + 1e-6} {set x [expr {$x + 0.05}]} { lappend cands [list [expr {abs($x - $xm) + 0.3}] [expr {round($x * 200) / 200.0}]] }
        set ok 0
        foreach c [lsort -real -index 0 $cands] {
            set x [lindex $c 1]
            set free 1
            foreach p $placed {
                lassign $p pn plo phi px
                if {($pn ne $net || abs($px - $x) > 1e-6) && $plo <= $hi && $lo <= $phi && abs($px - $x) < 0.42} { set free 0; break }
            }
            if {$free} {
                foreach d $drops {
                    lassign $d dk dx dn
                    if {$dk >= $lo && $dk <= $hi && abs($dx - $x) < 0.42 && ($dn ne $net || abs($dx - $x) > 1e-6)} { set free 0; break }
                }
            }
            if {$free} { set ok 1; break }
        }
        if {!$ok && $pin ne ""} { continue }
        if {$pin ne "" && [lsearch -index 0 [lmap p $spines {expr {[lindex $p 2 end 0] eq "pin" ? $p : [continue]}}] $net] >= 0} { continue }
        if {!$ok} { error "steer_driver: no spine for $net over pairs $lo to $hi: [lmap p $placed {expr {[lindex $p 1] <= $hi && $lo <= [lindex $p 2] ? $p : [continue]}}]" }
        lappend placed [list $net $lo $hi $x]
        if {$pin ne ""} {
            lappend spines [list $net $x [list [list ch msb$lo] [list pin $pin m3]]]
        } else {
            lappend spines [list $net $x [list [list ch msb$lo] [list ch msb$hi]]]
        }
    }
    return $spines
}
# g gates a pair leave lanes at the right side for the spines that cross pairs
proc msb_pairs {lsb_pairs n root g} {
    set out {}
    set k 0
    foreach pr $lsb_pairs {
        lassign [expand $pr $n $root] sp sn
        foreach piece [fold $sp $sn $g] {
            lassign $piece pp pn
            # a contact with no device beside it in its row is dropped
            foreach row {pp pn} {
                set toks [set $row]
                for {set i 0} {$i < [llength $toks]} {incr i 2} {
                    set l [expr {$i > 0 ? [llength [parse [lindex $toks [expr {$i - 1}]]]] : 0}]
                    set r [expr {$i + 1 < [llength $toks] ? [llength [parse [lindex $toks [expr {$i + 1}]]]] : 0}]
                    if {!$l && !$r} { lset toks $i - }
                }
                set $row $toks
            }
            lappend out [dict create name msb$k flip [expr {$k % 2}] outer {} p $pp n $pn]
            incr k
        }
    }
    return $out
}

# ---- checks ----
# spacing on metal1, metal2 and poly between nets, and vias of different nets closer than
# 0.42 um (Magic's GDS reader merges such cuts)
proc check {shapes} {
    set errs {}
    set by {}
    foreach s $shapes { dict lappend by [lindex $s 0] $s }
    foreach {layer gap} {metal1 0.18 metal2 0.21 poly 0.18 metal3 0.21} {
        if {![dict exists $by $layer]} { continue }
        set list [dict get $by $layer]
        set n [llength $list]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $list $i] la na ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $list $j] lb nb bx1 by1 bx2 by2
                if {$na eq $nb} { continue }
                if {$bx1 < $ax2 + $gap - 1e-6 && $ax1 < $bx2 + $gap - 1e-6 &&
                    $by1 < $ay2 + $gap - 1e-6 && $ay1 < $by2 + $gap - 1e-6} {
                    lappend errs "$layer $na [lrange [lindex $list $i] 2 end] / $nb [lrange [lindex $list $j] 2 end]"
                }
            }
        }
    }
    foreach layer {via1 via2} {
        if {![dict exists $by $layer]} { continue }
        set list [dict get $by $layer]
        set n [llength $list]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $list $i] la na ax1 ay1
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $list $j] lb nb bx1 by1
                set d [expr {hypot($ax1 - $bx1, $ay1 - $by1)}]
                if {($na ne $nb && $d < 0.42) || ($d > 1e-6 && $d < 0.41)} { lappend errs "$layer $na / $nb at $ax1 $ay1" }
            }
        }
    }
    return $errs
}

# ---- paint ----
proc paint_cell {cell shapes pins} {
    load $cell
    box values 0 0 0 0
    foreach layer {nwell ndiff pdiff psd nsd poly ndiffc pdiffc psc nsc pc metal1 metal2 via1 metal3 via2} {
        foreach s $shapes {
            if {[lindex $s 0] ne $layer} { continue }
            lassign $s l net x1 y1 x2 y2
            box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
            paint $layer
        }
    }
    set i 1
    foreach net {d ck ckb gp gn avdd vss} {
        lassign [dict get $pins $net] x1 y1 x2 y2
        box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
        label $net c [expr {$net in {avdd vss} ? "metal1" : "metal3"}]
        port make $i
        incr i
    }
    select clear
}

}

# ---- the cells ----
lassign [drv::build drv_lsb 6.18 $drv::lsb_pairs $drv::lsb_spines] shapes rails height pins frames
set errs [drv::check $shapes]
foreach e $errs { puts "check: $e" }
drv::paint_cell drv_lsb $shapes $pins
set drv::lsb_rails [concat {*}[lmap r $rails {list [lindex $r 0] [format %.3f [lindex $r 1]] [format %.3f [lindex $r 2]]}]]
dict for {n g} $frames { puts "  pair $n tracks [dict get $g ntracks] [dict get $g tracks]" }

# drv_msb: every contact reaches its trunk on Metal2 (mode 2), since copies of two nets
# alternate along most rows; 12 gates a row leave the right side as lanes for the spines,
# and the first contact stands clear of the supply strap at the side edge
set drv::edge 0.62
set drv::msb_pairs [drv::msb_pairs $drv::lsb_pairs 16 4 13]
# a first routing of each pair without spines finds the nets that need Metal2 contacts
set drv::msb_moved {}
foreach pr $drv::msb_pairs {
    lassign [drv::terminals $pr {} 1] nets
    dict set drv::msb_moved [dict get $pr name] [lindex [drv::frame $pr $nets] 2]
}
set drv::msb_spines [drv::plan_spines $drv::msb_pairs 12.36 {
    gp {top 7.82 7.82} gn {top 10.72 10.72} ck {top 0.65 5.85} ckb {top 0.65 5.85} d {bottom 0.65 11.71}
} 1 $drv::msb_moved]
lassign [drv::build drv_msb 12.36 $drv::msb_pairs $drv::msb_spines 1 $drv::msb_moved] shapes rails height pins frames
set errs [drv::check $shapes]
foreach e $errs { puts "check: $e" }
drv::paint_cell drv_msb $shapes $pins
set drv::msb_rails [concat {*}[lmap r $rails {list [lindex $r 0] [format %.3f [lindex $r 1]] [format %.3f [lindex $r 2]]}]]
dict for {n g} $frames { puts "  pair $n tracks [dict get $g ntracks] [dict get $g tracks]" }
