# ==============================================================================
# row_order.tcl: slice order of the steering row, left to right
# ==============================================================================
# Thermometer neighbours sit at one distance on either side of the row's centre (MSB 1 just
# right of it, MSB 2 just left), so a linear gradient along the row cancels pair by pair.
# MSB and LSB pairs alternate outward; column 0 takes LSB 15, for which no MSB pair is left.
set row_pitch 6.18
set row_order {tl15 tl14 tm14 tl12 tm12 tl10 tm10 tl8 tm8 tl6 tm6 tl4 tm4 tl2 tm2
               tm1 tl1 tm3 tl3 tm5 tl5 tm7 tl7 tm9 tl9 tm11 tl11 tm13 tl13 tm15}

# tail pin of a column: Metal2 at the column's centre
proc tail_x {name} {
    global row_order row_pitch
    set k [lsearch -exact $row_order $name]
    if {$k < 0} { error "row_order: no column for $name" }
    return [expr {$row_pitch * $k + $row_pitch / 2.0}]
}
