load layout_array -silent

# 12 by 12 of the kit's nmos with its guard ring, on a 12.5 um pitch
box 0um 0um 0um 0um
magic::gencell sg13g2::sg13_lv_nmos device w 8 l 0.5 nf 4 guard 1
set device [lindex [cellname list children layout_array] 0]
select cell device
delete
for {set column 0} {$column < 12} {incr column} {
    for {set row 0} {$row < 12} {incr row} {
        set x [expr {12.5 * $column}]um
        set y [expr {12.5 * $row}]um
        box $x $y $x $y
        getcell $device
    }
}

# Metal2 rail pairs 0.3 um apart between the columns, 1 um wide
for {set column 0} {$column < 11} {incr column} {
    set left [expr {12.5 * $column + 7.35}]
    box ${left}um 0um [expr {$left + 1}]um 150um
    paint metal2
    box [expr {$left + 1.3}]um 0um [expr {$left + 2.3}]um 150um
    paint metal2
}

# Metal3 plates 10.5 um wide and 2 um apart over the rows
for {set row 0} {$row < 12} {incr row} {
    box 0um [expr {12.5 * $row}]um 150um [expr {12.5 * $row + 10.5}]um
    paint metal3
}

writeall force layout_array {*}[cellname list children layout_array]
