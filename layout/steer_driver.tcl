# ==============================================================================
# steer_driver.tcl: driver and decoupling tiles of the steering row
# ==============================================================================
# Sourced into a Magic session started with the kit's magicrc, it leaves driver_tile,
# driver_tile_b (no xtp) and decap_tile in memory and writes no file. Each tile is 6.18 um
# wide with its lower-left corner at (0, 0); tiles stack without mirroring, so every net of
# the driver reaches a full-height strap and 16 stacked tiles are one n = 16 driver.
#
# Eight device rows, left half the x side and right half its mirror (the y side):
#   vss | N1 | N2 | vss line | N3 | P1 | avdd rail | P2 | P3 | avdd line | P4 | N4 | vss
# Each row faces a supply line with its sources and a neighbour row with its gates. Gates
# and drains reach horizontal Metal2 tracks on Metal1 stubs, and the tracks run to the
# net's strap, on the tracks set in the band table below.

snap internal

namespace eval steer_driver {

# ---- frame (um) ----
variable width  6.18
variable pitch  0.41            ;# Metal2 track pitch

# ---- straps: net {layer x1 x2} ----
# ck, ckb, d, gp and gn are the row's own; the rest are this tile's choice. Metal3 holds
# the nets with the most taps (a via2 anywhere along), Metal5 the others, reached through
# the descent columns below, and gpc/gnc run on Metal2 under the clock straps, where the
# outermost device of each row is one of their taps or a supply.
variable straps {
    ck   {metal3 0.25 0.75}   ckb  {metal3 5.43 5.93}   d    {metal3 2.94 3.24}
    gp   {metal4 1.49 1.79}   gn   {metal4 4.39 4.69}
    gpc  {metal2 0.105 0.305} gnc  {metal2 5.875 6.075}
    mb   {metal3 1.52 1.72}   m2   {metal3 4.46 4.66}
    sx   {metal3 2.00 2.20}   sy   {metal3 3.98 4.18}
    qp   {metal5 0.16 0.36}   qn   {metal5 5.82 6.02}
    gpb  {metal5 0.57 0.77}   gnb  {metal5 5.41 5.61}
    ex1  {metal5 0.99 1.19}   ey1  {metal5 4.99 5.19}
    ex   {metal5 2.06 2.26}   ey   {metal5 3.92 4.12}
    m    {metal5 2.47 2.67}   f    {metal5 3.51 3.71}
    avdd {metal5 2.99 3.19}
}
# avdd's Metal5 strap joins the inner avdd line to the rail; the vss line reaches the
# bottom rail through the gap at the centre of rows N2 and N1
# descent columns: a Metal5 or Metal4 strap comes down through a Metal4 jog to one of
# them, then via3 and via2 to its Metal2 track. Each is {pad x1, pad x2, via x, pad height
# (0.144 um2), jog's left limit}: Metal4 is free between gp and gn, and outside them up to
# 0.21 um from each
variable columns {
    c1 {0.97 1.31 1.13 0.43 0.105}
    c4 {2.41 2.73 2.56 0.46 2.00}
    r4 {3.45 3.77 3.62 0.46 2.00}
    r1 {4.87 5.21 5.05 0.43 4.90}
}
# ck and ckb are reached by a via2 0.52 um in from the edge strap; the Metal2 under it
# has its endcaps along y, so it blocks the tracks on either side
variable clock_vias {ck 0.615 ckb 5.565}

# ---- helpers ----
proc r5 {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [r5 $x1] [r5 $y1] [r5 $x2] [r5 $y2]
    paint $layer
}

# ---- devices from the kit's generator ----
# One cell per type, finger width and gate side. The contact offset from the gate is 0.255
# (w >= 0.3) or 0.285 (narrower, dog-bone diffusion), so fingers of unequal width share a
# contact: their contacts are centred on one line. The kit's pmos cells carry their own
# nwell, erased here because the tile's band covers every pmos.
variable gen {}
proc device {type w side {l 0.13}} {
    variable gen
    set key "$type $w $side $l"
    if {[dict exists $gen $key]} { return [dict get $gen $key] }
    set top [expr {$side eq "up" ? 1 : 0}]
    load steer_driver_scratch
    box values 0 0 0 0
    set before [cellname list children steer_driver_scratch]
    magic::gencell sg13g2::sg13_lv_$type g[dict size $gen] w $w l $l nf 1 guard 0 \
        topc $top botc [expr {1 - $top}] viasrc 0 viadrn 0 viagate 0 doports 0
    set cell [lindex [lmap c [cellname list children steer_driver_scratch] {
        expr {[lsearch -exact $before $c] < 0 ? $c : [continue]}}] 0]
    load $cell
    if {$type eq "pmos"} {
        box values -5 -5 5 5
        erase nwell
    }
    box values -5 -5 5 5
    select area [expr {$type eq "pmos" ? "pdiffc" : "ndiffc"}]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set cy [expr {($y1 + $y2) / 2.0}]
    set off [expr {($x2 - $x1) / 2.0 - 0.08}]
    box values -5 -5 5 5
    select area polycont
    lassign [select bbox] a gy1 b gy2
    select clear
    set info [dict create cell $cell cy $cy gy [expr {($gy1 + $gy2) / 2.0}] off $off]
    dict set gen $key $info
    return $info
}

# ---- rows ----
# A row is chains of fingers {instance w gate left right}; neighbours in a chain share
# their contact. row_layout sets the chains from x0 (left diffusion edge) and returns the
# gate and contact terminals {kind net x dy}, dy from the contact line, and the cells;
# place_cells puts the cells with their contact line at yc.
proc row_layout {type side chains} {
    set gates {}
    set contacts {}
    set cells {}
    foreach {x0 chain} $chains {
        set xc [expr {$x0 + 0.15}]
        set first 1
        foreach fing $chain {
            lassign $fing inst w gate left right
            set d [device $type $w $side]
            set off [dict get $d off]
            if {$first} { lappend contacts [list sd $left $xc 0.0] }
            set first 0
            set xg [expr {$xc + $off}]
            set xc [expr {$xg + $off}]
            lappend contacts [list sd $right $xc 0.0]
            lappend gates [list g $gate $xg [expr {[dict get $d gy] - [dict get $d cy]}]]
            lappend cells [list $inst [dict get $d cell] $xg [expr {-[dict get $d cy]}]]
        }
    }
    return [list $gates $contacts $cells]
}
proc place_cells {cells yc skip} {
    foreach c $cells {
        lassign $c inst cell x dy
        if {[lsearch -exact $skip $inst] >= 0} { continue }
        set y [r5 [expr {$yc + $dy}]]
        box values [r5 $x] $y [r5 $x] $y
        getcell $cell child 0 0 parent [r5 $x] $y
        identify $inst
    }
}
# gate pad row of a row: the gate contacts lie 0.37 to 0.47 um from the contact line, and
# the gate side's first track is at least one track pitch from it
proc gate_reach {widths} {
    set g 0.41
    foreach w $widths { set g [expr {max($g, max($w / 2.0, 0.15) + 0.22)}] }
    return $g
}

# ---- Metal2 tracks ----
# A band lies between two facing row sides, its Metal2 tracks at the track pitch with
# track 0 on a row's own pads. Each net takes one segment a band, from its taps to its
# strap: a via2 under a Metal3 strap, the edge strap itself, or a descent column.
variable draw {}        ;# deferred paint: {layer x1 y1 x2 y2}

proc strap {net} { variable straps; return [dict get $straps $net] }
proc cut {layer x y} {
    variable draw
    lappend draw [list $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
}
# Metal2 about a via with its endcaps along y
proc endcap {x y} {
    variable draw
    lappend draw [list metal2 [expr {$x - 0.10}] [expr {$y - 0.145}] [expr {$x + 0.10}] [expr {$y + 0.145}]]
}
proc group_terms {terms} {
    set terms [lsort -real -index 2 $terms]
    set groups {}
    set last {}
    foreach t $terms {
        lassign $t kind net x y
        if {$last ne "" && [lindex $last 1] eq $net && [lindex $last 0] eq $kind && $x - [lindex $last 2] < 0.6} {
            lset groups end [linsert [lindex $groups end] end $t]
        } else {
            lappend groups [list $t]
        }
        set last $t
    }
    return $groups
}
# Metal1 of a via on the track at y for a tap at yt: pad, stub and, near the tap, the
# pad grown outward to 0.09 um2 unless a bar joins the group
proc via_m1 {x yt y dir grouped} {
    variable draw
    lappend draw [list metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]]
    if {abs($y - $yt) > 1e-6} {
        lappend draw [list metal1 [expr {$x - 0.08}] [expr {min($yt, $y)}] [expr {$x + 0.08}] [expr {max($yt, $y)}]]
    }
    if {$grouped < 2 && abs($y - $yt) < 0.3} {
        set e [expr {$y + $dir * 0.215}]
        lappend draw [list metal1 [expr {$x - 0.145}] [expr {min($y, $e)}] [expr {$x + 0.145}] [expr {max($y, $e)}]]
    }
}
proc bar {g} {
    variable draw
    if {[llength $g] < 2} { return }
    set y [lindex $g 0 3]
    lappend draw [list metal1 [expr {[lindex $g 0 2] - 0.13}] [expr {$y - 0.08}] [expr {[lindex $g end 2] + 0.13}] [expr {$y + 0.08}]]
}

# Metal4 jog of a descent: from the column to the net's strap, at least 0.72 um long
proc jog {net col} {
    variable columns
    lassign [strap $net] layer s1 s2
    set xc [lindex [dict get $columns $col] 2]
    if {$layer eq "metal4"} {
        if {$xc < $s1} { return [list [expr {$xc - 0.145}] $s1] }
        return [list $s2 [expr {$xc + 0.145}]]
    }
    set xs [expr {($s1 + $s2) / 2.0}]
    set a [expr {min($xc, $xs) - 0.145}]
    set b [expr {max($xc, $xs) + 0.145}]
    if {$b - $a < 0.72} {
        set a [expr {max($b - 0.72, [lindex [dict get $columns $col] 4])}]
        set b [expr {$a + 0.72}]
    }
    return [list $a $b]
}
# descent at y: Metal3 pad centred on the track, via2, via3, the jog and via4 to Metal5
proc descend {net col y} {
    variable draw
    variable columns
    lassign [dict get $columns $col] p1 p2 xc h
    lassign [jog $net $col] x1 x2
    lappend draw [list metal3 $p1 [expr {$y - $h / 2}] $p2 [expr {$y + $h / 2}]]
    cut via2 $xc $y
    cut via3 $xc $y
    lappend draw [list metal4 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]]
    lassign [strap $net] layer s1 s2
    if {$layer eq "metal5"} { cut via4 [expr {($s1 + $s2) / 2.0}] $y }
}

# Draw a band's tracks. sides: {terms dir power}, dir +1 for the row below the tracks and
# -1 for the row above; tracks: {net track column}, the track at y0 + step * pitch * track.
# A net with taps in both rows takes one segment and one descent for all of them.
proc draw_tracks {sides tracks y0 step} {
    variable pitch
    variable columns
    variable clock_vias
    variable draw
    set nets {}
    foreach side $sides {
        lassign $side terms dir power
        foreach g [group_terms $terms] {
            set net [lindex $g 0 1]
            if {$net ne $power} { dict lappend nets $net [list $dir $g] }
        }
    }
    foreach {net track col} $tracks {
        if {![dict exists $nets $net]} { error "steer_driver: $net has no taps on its band" }
        set y [expr {$y0 + $step * $pitch * $track}]
        lassign [strap $net] layer s1 s2
        # access point on the track
        if {$col ne "-"} {
            set kind descent
            set xa [lindex [dict get $columns $col] 2]
        } elseif {[dict exists $clock_vias $net]} {
            set kind clock
            set xa [dict get $clock_vias $net]
        } elseif {$layer eq "metal3"} {
            set kind via2
            set xa [expr {($s1 + $s2) / 2.0}]
        } else {
            set kind edge
            set xa [expr {$s1 < 3.0 ? 0.105 : 6.075}]
        }
        # one via a group: the tap nearest the access point, kept off the edge straps
        set vias {}
        foreach dg [dict get $nets $net] {
            lassign $dg dir g
            set best {}
            foreach t $g {
                set x [lindex $t 2]
                if {$kind ne "edge" && ($x < 0.615 || $x > 5.565)} { continue }
                if {$best eq "" || abs($x - $xa) < abs([lindex $best 2] - $xa)} { set best $t }
            }
            if {$best eq ""} { error "steer_driver: no tap of $net clear of the edge straps" }
            lappend vias [list $dir $g $best]
        }
        # Metal2: a via within 0.66 um of an edge strap has its endcaps along y
        set x1 [expr {$xa - ($kind eq "clock" ? 0.10 : 0.145)}]
        set x2 [expr {$xa + ($kind eq "clock" ? 0.10 : 0.145)}]
        foreach v $vias {
            set xv [lindex $v 2 2]
            if {$kind ne "edge" && ($xv < 0.66 || $xv > 5.52)} {
                set e 0.10
                endcap $xv $y
            } else {
                set e 0.145
            }
            set x1 [expr {min($x1, $xv - $e)}]
            set x2 [expr {max($x2, $xv + $e)}]
        }
        if {$kind eq "edge"} {
            if {$xa < 3.0} { set x1 0.105 } else { set x2 6.075 }
        }
        if {$x2 - $x1 < 0.72} {
            if {$xa < 3.0} { set x2 [expr {$x1 + 0.72}] } else { set x1 [expr {$x2 - 0.72}] }
        }
        lappend draw [list metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]]
        # vias and stubs; an upper-row pad overlapping a lower-row one shares its cut
        foreach v $vias {
            lassign $v dir g t
            set xv [lindex $t 2]
            via_m1 $xv [lindex $t 3] $y $dir [llength $g]
            set shared 0
            foreach w $vias {
                set xw [lindex $w 2 2]
                if {$dir < 0 && [lindex $w 0] > 0 && $xw != $xv && abs($xw - $xv) < 0.29 + 1e-6} { set shared 1 }
            }
            if {!$shared} { cut via1 $xv $y }
            bar $g
        }
        switch $kind {
            via2 { cut via2 $xa $y }
            clock { endcap $xa $y; cut via2 $xa $y }
            descent { descend $net $col $y }
        }
        dict unset nets $net
    }
    if {[dict size $nets]} { error "steer_driver: no track for [dict keys $nets] near y = $y0" }
}
# supply stubs: every tap of a supply net straight to its line
proc stubs {terms net yline} {
    variable draw
    foreach t $terms {
        lassign $t kind n x y
        if {$n ne $net} { continue }
        lappend draw [list metal1 [expr {$x - 0.10}] [expr {min($y, $yline)}] [expr {$x + 0.10}] [expr {max($y, $yline)}]]
    }
}
proc paint_all {} {
    variable draw
    foreach d $draw { rect {*}$d }
    set draw {}
}

# ---- the driver's rows ----
# {type gate-side chains}: chains are {x0 fingers}, a finger {instance w gate left right}
# with w the finger width (the schematic's w / ng). Contacts of neighbours are shared.
#   n1  NAND pull-down stacks            p1  NAND pull-ups (xgpa apart: 0.5 um fingers)
#   n2  enable pull-downs, gate copies   p2  precharge, restore, compensation, foot precharge
#   n3  mb/m2 copies, evaluation, foot   p3  enable stacks, master pmos
#   n4  gate copies, foot, master nmos   p4  mb/m2 copies, gate copies
# xgpa's 0.5 um fingers share no contact with narrower ones, whose gate contact and poly
# would sit within 0.14 and 0.07 um of its wider diffusion.
variable rows {
    n1 {nmos up {
        0.30  {{xgpu_1 0.2 sx vss qp} {xgpt_1 0.2 gn qp gp} {xgpt_2 0.2 gn gp qp} {xgpu_2 0.2 sx qp vss}}
        3.30  {{xgnu_2 0.2 sy vss qn} {xgnt_2 0.2 gp qn gn} {xgnt_1 0.2 gp gn qn} {xgnu_1 0.2 sy qn vss}}
    }}
    n2 {nmos down {
        0.975 {{xb2n 0.15 gpb gpc vss} {xe3n 0.15 mb vss ex} {xe4n 0.15 gpc ex vss}}
        3.195 {{xf4n 0.15 gnc vss ey} {xf3n 0.15 m2 ey vss} {xb4n 0.15 gnb vss gnc}}
    }}
    n3 {nmos up {
        0.15  {{xi1n_1 0.15 m vss mb} {xi1n_2 0.15 m mb vss}}
        1.80  {{xex_1 0.2 ex f sx} {xex_2 0.2 ex sx f} {xey_2 0.2 ey f sy} {xey_1 0.2 ey sy f}}
        4.59  {{xi2n_2 0.15 mb vss m2} {xi2n_1 0.15 mb m2 vss}}
    }}
    p1 {pmos down {
        0.135 {{xgpa_1 0.5 sx avdd gp} {xgpa_2 0.5 sx gp avdd}}
        1.665 {{xgpb_1 0.3 gn avdd gp} {xgpb_2 0.3 gn gp avdd}}
        3.195 {{xgnb_2 0.3 gp avdd gn} {xgnb_1 0.3 gp gn avdd}}
        4.725 {{xgna_2 0.5 sy avdd gn} {xgna_1 0.5 sy gn avdd}}
    }}
    p2 {pmos up {
        0.18  {{xcx 0.15 ckb sx sx} {xpx 0.3 ck sx avdd} {xrx_1 0.15 gn avdd sx} {xrx_2 0.15 gn sx avdd}
               {xpf 0.15 ck avdd f}}
        3.48  {{xry_2 0.15 gp avdd sy} {xry_1 0.15 gp sy avdd} {xpy 0.3 ck avdd sy} {xcy 0.15 ckb sy sy}}
    }}
    p3 {pmos down {
        0.135 {{xe1p_1 0.3 gpc avdd ex1} {xe2p_1 0.3 mb ex1 ex} {xe2p_2 0.3 mb ex ex1} {xe1p_2 0.3 gpc ex1 avdd}}
        2.685 {{xtp 0.3 ck m d}}
        3.705 {{xf1p_2 0.3 gnc avdd ey1} {xf2p_2 0.3 m2 ey1 ey} {xf2p_1 0.3 m2 ey ey1} {xf1p_1 0.3 gnc ey1 avdd}}
    }}
    p4 {pmos up {
        0.30  {{xb2p 0.2 gpb gpc avdd} {xi1p_1 0.2 m avdd mb} {xi1p_2 0.2 m mb avdd} {xb1p 0.2 gp avdd gpb}}
        3.30  {{xb3p 0.2 gn gnb avdd} {xi2p_2 0.2 mb avdd m2} {xi2p_1 0.2 mb m2 avdd} {xb4p 0.2 gnb avdd gnc}}
    }}
    n4 {nmos down {
        0.60  {{xb1n 0.15 gp gpb vss} {xft_1 0.2 ck vss f}}
        2.685 {{xtn 0.3 ckb m d}}
        4.14  {{xft_2 0.2 ck f vss} {xb3n 0.15 gn vss gnb}}
    }}
}
# ---- bands ----
# The bands between the rows, bottom to top: lower side, upper side and line, then the
# Metal2 tracks. A side is {row gates|contacts}. A line is a rail or {net height tap}, and
# an avdd line adds the column of its descent to the strap. A track is {net track column}
# with track 0 on the row's own pads, counted away from the row, and the column is the
# descent of a Metal5 or Metal4 net ("-" for the others). A supply band lists the lower
# row's tracks, then the upper row's. The two rows of a gate band share one list, counted
# up from the lower row, and the upper row's pads lie on its highest track.
variable bands {
    {}            {n1 contacts} rail0
        {}
        {gp 0 c4   gn 0 r4   qp 1 c1   qn 1 r1}
    {n1 gates}    {n2 gates}    {}
        {sx 0 -    sy 0 -    gp 1 r4   gpb 1 c1  gn 2 c4   m2 2 -
         mb 3 -    gnb 3 r1  gpc 4 -   gnc 4 -}
        {}
    {n2 contacts} {n3 contacts} {vss 0.30 ptap}
        {gpc 0 -   ex 0 c4   ey 0 r4   gnc 0 -}
        {sx 0 -    m2 0 -    mb 1 -    sy 1 -    f 2 c4}
    {n3 gates}    {p1 gates}    {}
        {m 0 c4    ey 0 r4   mb 1 -    ex 2 r4   gn 3 c4   sy 3 -
         sx 4 -    gp 4 r4}
        {}
    {p1 contacts} {p2 contacts} {avdd 0.30 ntap c4}
        {gp 0 c1   gn 0 r1}
        {f 0 r4    sx 1 -    sy 1 -}
    {p2 gates}    {p3 gates}    {}
        {ckb 0 -   gp 1 r4   ck 2 -    gn 3 c4   mb 4 -    m2 4 -
         gpc 5 -   gnc 5 -}
        {}
    {p3 contacts} {p4 contacts} {avdd 0.30 ntap r4}
        {ex1 0 c1  m 0 c4    ey 0 r4   d 1 -     ey1 1 r1  ex 2 c4}
        {gpb 0 c1  m2 0 -    gnc 0 -   gpc 1 -   mb 1 -    gnb 1 r1}
    {p4 gates}    {n4 gates}    {}
        {gpb 0 c1  m 0 c4    gnb 0 r1  mb 1 -    gp 2 c1   gn 2 r1
         ckb 4 -   ck 5 -}
        {}
    {n4 contacts} {}            railtop
        {f 0 c4    gnb 0 r1  gpb 1 c1  m 1 r4    d 2 -}
        {}
}

# ---- building a tile ----
variable Hd {}
variable avdd_y {}
proc terms_at {lay row part yc} {
    upvar $lay L
    set out {}
    foreach t [lindex $L($row) [expr {$part eq "gates" ? 0 : 1}]] {
        lassign $t kind net x dy
        lappend out [list $kind $net $x [expr {$yc + $dy}]]
    }
    return $out
}
# track-0 line of a row side, relative to the row's contact line
proc side_off {side part G} {
    if {$part eq "contacts"} { return 0.0 }
    return [expr {$side eq "up" ? $G : -$G}]
}
proc highest {tracks} {
    set k 0
    foreach {net track col} $tracks { set k [expr {max($k, $track)}] }
    return $k
}
proc supply_line {net h tap y} {
    variable draw
    variable width
    set a [expr {$y - $h / 2}]
    set b [expr {$y + $h / 2}]
    if {$net eq "avdd" && $tap eq "ntap" && [llength $::steer_driver::avdd_y] == 0} {
        # the row's avdd rail: full width
        lappend draw [list metal1 0 $a $width $b]
        set ::steer_driver::avdd_y [list [r5 $a] [r5 $b]]
    } else {
        lappend draw [list metal1 0.10 $a [expr {$width - 0.10}] $b]
    }
    set d [expr {$tap eq "ptap" ? "psd" : "nsd"}]
    set c [expr {$tap eq "ptap" ? "psc" : "nsc"}]
    lappend draw [list $d 0.105 $a [expr {$width - 0.105}] $b]
    lappend draw [list $c 0.30 [expr {$y - 0.08}] [expr {$width - 0.30}] [expr {$y + 0.08}]]
}
# avdd line to its Metal5 strap: a descent with a via1 on the line
proc line_descent {net col y} {
    variable draw
    variable columns
    set xc [lindex [dict get $columns $col] 2]
    descend $net $col $y
    lappend draw [list metal2 [expr {$xc - 0.36}] [expr {$y - 0.1}] [expr {$xc + 0.36}] [expr {$y + 0.1}]]
    cut via1 $xc $y
}

proc build_driver {cell with_xtp} {
    variable rows
    variable bands
    variable pitch
    variable width
    variable straps
    variable draw
    variable Hd
    variable avdd_y
    set draw {}
    set avdd_y {}
    # devices first: the generator loads cells of its own
    dict for {name spec} $rows {
        lassign $spec type side chains
        set L($name) [row_layout $type $side $chains]
        set widths {}
        foreach {x0 chain} $chains { foreach f $chain { lappend widths [lindex $f 1] } }
        set G($name) [gate_reach $widths]
        set S($name) $side
        set P($name) [expr {$type eq "nmos" ? "vss" : "avdd"}]
        set maxw($name) [tcl::mathfunc::max {*}$widths]
    }
    load $cell
    set skip [expr {$with_xtp ? {} : {xtp}}]
    set ysupply {}
    foreach {lo hi line below above} $bands {
        if {$line eq ""} {
            # gate band: the upper row's pads on the highest track
            lassign $lo row part
            set y0 [expr {$yc($row) + [side_off $S($row) $part $G($row)]}]
            set sides [list [list [terms_at L $row $part $yc($row)] 1 {}]]
            lassign $hi row part
            set yc($row) [expr {$y0 + $pitch * [highest $below] - [side_off $S($row) $part $G($row)]}]
            lappend sides [list [terms_at L $row $part $yc($row)] -1 {}]
            draw_tracks $sides $below $y0 1
            continue
        }
        # supply band: the lower row's tracks, the line, the upper row's tracks
        if {$lo ne ""} {
            lassign $lo row part
            set lorow $row
            set y0 [expr {$yc($row) + [side_off $S($row) $part $G($row)]}]
            set lterms [terms_at L $row $part $yc($row)]
            draw_tracks [list [list $lterms 1 $P($row)]] $below $y0 1
            # a lone track lies on the pads
            set K [expr {[highest $below] + 1}]
            set top [expr {$y0 + $pitch * ($K - 1) + ($K == 1 ? 0.10 : 0.0)}]
        }
        switch -- [lindex $line 0] {
            rail0 {
                set ysupply 0.10
                lappend draw [list metal1 0 0 $width 0.20]
                set base 0.485
            }
            railtop {
                variable Hd [r5 [expr {$top + 0.485}]]
                lappend draw [list metal1 0 [expr {$Hd - 0.20}] $width $Hd]
                stubs $lterms vss [expr {$Hd - 0.10}]
                break
            }
            default {
                lassign $line net h tap col
                # taps keep 0.33 um from the channels (pSD about a gate, poly endcaps)
                set ysupply [expr {max($top + 0.285 + $h / 2, $yc($lorow) + $maxw($lorow) / 2 + 0.33 + $h / 2)}]
                supply_line $net $h $tap $ysupply
                stubs $lterms $net $ysupply
                if {$col ne ""} { line_descent $net $col $ysupply }
                if {$net eq "vss"} { set yvss $ysupply }
                set base [expr {$ysupply + $h / 2 + 0.285}]
            }
        }
        # upper side: its row as low as its own tracks allow
        lassign $hi row part
        set ymin [expr {[lindex $line 2] ne "" ? $ysupply + [lindex $line 1] / 2 + 0.33 + $maxw($row) / 2 : -1}]
        set J [expr {[highest $above] + 1}]
        set y0 [expr {max($ymin, $base + ($J == 1 ? 0.10 : 0.0) + $pitch * ($J - 1))}]
        set yc($row) [expr {$y0 - [side_off $S($row) $part $G($row)]}]
        set terms [terms_at L $row $part $yc($row)]
        draw_tracks [list [list $terms -1 $P($row)]] $above $y0 -1
        stubs $terms $P($row) $ysupply
    }
    # rows
    dict for {name spec} $rows {
        place_cells [lindex $L($name) 2] $yc($name) $skip
    }
    # vss line to the bottom rail through the gap at the centre of rows n2 and n1
    lappend draw [list metal1 3.01 $yc(n1) 3.17 $yc(n2)]
    lappend draw [list metal1 2.60 [expr {$yc(n1) - 0.08}] 3.58 [expr {$yc(n1) + 0.08}]]
    lappend draw [list metal1 2.735 [expr {$yc(n2) - 0.08}] 3.445 $yvss]
    # nwell band: halfway between the rows on either side of it
    set nlo [expr {(($yc(n3) + 0.15) + ($yc(p1) - $maxw(p1) / 2.0)) / 2.0}]
    set nhi [expr {(($yc(p4) + 0.15) + ($yc(n4) - 0.15)) / 2.0}]
    # past the tile's sides by 0.21 um: 0.31 um about the outermost pmos, merged with the
    # neighbour's band in the row
    lappend draw [list nwell -0.21 $nlo [expr {$width + 0.21}] $nhi]
    # straps, full height
    dict for {net s} $straps {
        lassign $s layer x1 x2
        lappend draw [list $layer $x1 0 $x2 $Hd]
    }
    paint_all
    variable nwell_y [list [r5 $nlo] [r5 $nhi]]
    variable row_y
    foreach n [array names yc] { dict set row_y $n [r5 $yc($n)] }
}


# ---- decoupling tile ----
# The driver tile's frame (rails, avdd rail and its taps, nwell band, ck/ckb/d straps) with
# MOS capacitors: nmos under avdd gates below and above the band, pmos under vss gates in
# it. Two Metal2 risers carry avdd to the nmos gates and vss to the pmos gates.
variable cap_l 1.0
proc cap_row {type side yc w n} {
    variable cap_l
    variable width
    set d [device $type $w $side $cap_l]
    set off [dict get $d off]
    set span [expr {0.30 + $n * 2 * $off}]
    set xc [expr {($width - $span) / 2 + 0.15}]
    set sds [list $xc]
    set gates {}
    for {set i 1} {$i <= $n} {incr i} {
        set xg [expr {$xc + $off}]
        set xc [expr {$xg + $off}]
        lappend gates $xg
        lappend sds $xc
        set y [r5 [expr {$yc - [dict get $d cy]}]]
        box values [r5 $xg] $y [r5 $xg] $y
        getcell [dict get $d cell] child 0 0 parent [r5 $xg] $y
        identify x${type}cap_[expr {int($yc * 100)}]_$i
    }
    return [list $sds $gates [expr {$yc - [dict get $d cy] + [dict get $d gy]}]]
}
proc build_decap {cell} {
    variable width
    variable Hd
    variable avdd_y
    variable nwell_y
    variable straps
    variable draw
    set draw {}
    lassign $avdd_y a1 a2
    lassign $nwell_y n1 n2
    set ya [expr {($a1 + $a2) / 2}]
    # capacitor rows: channel between the facing supply and 0.8 um short of the well edge
    set rows [list \
        nmos up   1.10                    [expr {$n1 - 0.31 - 0.55}]   vss \
        pmos down [expr {$n1 + 0.31 + 0.55}] [expr {$a1 - 0.55}]      avdd \
        pmos up   [expr {$a2 + 0.55}]     [expr {$n2 - 0.31 - 0.55}]   avdd \
        nmos down [expr {$n2 + 0.31 + 0.55}] [expr {$Hd - 1.10}]      vss]
    set made {}
    foreach {type side lo hi sd} $rows {
        set w [expr {floor(($hi - $lo) / 0.05) * 0.05}]
        if {$w < 0.5} { continue }
        lappend made [list $type $side [expr {($lo + $hi) / 2}] $w $sd]
        device $type $w $side $::steer_driver::cap_l
    }
    load $cell
    foreach m $made {
        lassign $m type side yc w sd
        lassign [cap_row $type $side $yc $w 4] sds gates yg
        # source and drain columns to their supply, gates on one bar
        set ys [expr {$sd eq "avdd" ? $ya : ($side eq "up" ? 0.10 : $Hd - 0.10)}]
        foreach x $sds {
            lappend draw [list metal1 [expr {$x - 0.08}] [expr {min($yc, $ys)}] [expr {$x + 0.08}] [expr {max($yc, $ys)}]]
        }
        lappend draw [list metal1 [expr {[lindex $gates 0] - 0.13}] [expr {$yg - 0.08}] [expr {[lindex $gates end] + 0.13}] [expr {$yg + 0.08}]]
        # riser: avdd at x 1.6 to the nmos gates, vss at 4.4 to the pmos gates
        set xr [expr {$type eq "nmos" ? 1.60 : 4.40}]
        lappend draw [list via1 [expr {$xr - 0.1}] [expr {$yg - 0.1}] [expr {$xr + 0.1}] [expr {$yg + 0.1}]]
        lappend draw [list metal1 [expr {$xr - 0.145}] [expr {$yg - 0.105}] [expr {$xr + 0.145}] [expr {$yg + 0.105}]]
    }
    # risers and their ends: avdd from its rail, vss from both edge rails
    lappend draw [list metal2 1.50 0.60 1.70 [expr {$Hd - 0.60}]]
    lappend draw [list via1 1.50 [expr {$ya - 0.1}] 1.70 [expr {$ya + 0.1}]]
    lappend draw [list metal2 4.30 0.15 4.50 [expr {$Hd - 0.15}]]
    foreach y [list 0.30 [expr {$Hd - 0.30}]] {
        lappend draw [list metal1 4.20 [expr {$y - 0.16}] 4.60 [expr {$y + 0.16}]]
        lappend draw [list via1 4.30 [expr {$y - 0.1}] 4.50 [expr {$y + 0.1}]]
    }
    # frame: rails, avdd rail over its taps, substrate taps at both edges, nwell, straps
    lappend draw [list metal1 0 0 $width 0.20]
    lappend draw [list metal1 0 [expr {$Hd - 0.20}] $width $Hd]
    lappend draw [list metal1 0 $a1 $width $a2]
    lappend draw [list nsd 0.105 $a1 [expr {$width - 0.105}] $a2]
    lappend draw [list nsc 0.30 [expr {$ya - 0.08}] [expr {$width - 0.30}] [expr {$ya + 0.08}]]
    foreach y [list 0.60 [expr {$Hd - 0.60}]] {
        lappend draw [list psd 0.105 [expr {$y - 0.15}] [expr {$width - 0.105}] [expr {$y + 0.15}]]
        lappend draw [list psc 0.30 [expr {$y - 0.08}] [expr {$width - 0.30}] [expr {$y + 0.08}]]
        lappend draw [list metal1 0.10 [expr {$y - 0.15}] [expr {$width - 0.10}] [expr {$y + 0.15}]]
    }
    lappend draw [list nwell -0.21 $n1 [expr {$width + 0.21}] $n2]
    foreach net {ck ckb d} {
        lassign [dict get $straps $net] layer x1 x2
        lappend draw [list $layer $x1 0 $x2 $Hd]
    }
    paint_all
}

}

# ---- the tiles ----
steer_driver::build_driver driver_tile 1
steer_driver::build_driver driver_tile_b 0
steer_driver::build_decap decap_tile
set driver_avdd_y $steer_driver::avdd_y
