# rin and rf as three equal rppd units in one row, rf1 rin rf2, with a dummy at each end
# so that the gain of two tracks gradients across the row
source layout/draw.tcl
begin majortrim_gain

set w 2.0
set l 30.4
set gap 1.2
set pitch [expr {$w + $gap}]
set units {dummy_left XRF1 XRIN XRF2 dummy_right}

# contact heads 0.24 um beyond each end of the body
set y_bottom [expr {-$l / 2.0 - 0.24}]
set y_top [expr {$l / 2.0 + 0.24}]
set y_rm [expr {$y_top + 1.4}]
set y_vout [expr {$y_bottom - 1.4}]
set y_tie_low [expr {$y_vout - 1.4}]
set y_tie_high [expr {$y_rm + 1.4}]

foreach name $units k [range 0 4] {
    set x($name) [expr {$k * $pitch}]
    place $name rppd $x($name) 0 w $w l $l bar 0 guard 0
}
set left [expr {$x(dummy_left) - $w / 2.0 - 1.6}]
set right [expr {$x(dummy_right) + $w / 2.0 + 1.6}]

# substrate ties above and below, joined at the sides
ptap $left $right $y_tie_low
ptap $left $right $y_tie_high
foreach edge [list $left [expr {$right - 0.4}]] {
    rect m1 $edge $y_tie_low [expr {$edge + 0.4}] $y_tie_high
}

# dummies on vss at both ends
foreach name {dummy_left dummy_right} {
    rect m1 [expr {$x($name) - 0.3}] $y_tie_low [expr {$x($name) + 0.3}] $y_bottom
    rect m1 [expr {$x($name) - 0.3}] $y_top [expr {$x($name) + 0.3}] $y_tie_high
}

# x joins rf1 and rin at the bottom, rm joins rf1 and rf2 over the top of rin
rect m1 [expr {$x(XRF1) - 0.3}] [expr {$y_bottom - 0.2}] [expr {$x(XRIN) + 0.3}] [expr {$y_bottom + 0.2}]
foreach name {XRF1 XRF2} {
    rect m1 [expr {$x($name) - 0.3}] $y_top [expr {$x($name) + 0.3}] $y_rm
    via 1 $x($name) $y_rm
}
rect m2 [expr {$x(XRF1) - 0.3}] [expr {$y_rm - 0.2}] [expr {$x(XRF2) + 0.3}] [expr {$y_rm + 0.2}]

# vin leaves to the left on metal3, x and vout to the right
stack 1 3 $x(XRIN) $y_top
rect m3 $left [expr {$y_top - 0.3}] $x(XRIN) [expr {$y_top + 0.3}]
set x_join [expr {($x(XRF1) + $x(XRIN)) / 2.0}]
stack 1 3 $x_join $y_bottom
rect m3 $x_join [expr {$y_bottom - 0.3}] $right [expr {$y_bottom + 0.3}]
rect m1 [expr {$x(XRF2) - 0.3}] $y_vout [expr {$x(XRF2) + 0.3}] $y_bottom
stack 1 3 $x(XRF2) $y_vout
rect m3 $x(XRF2) [expr {$y_vout - 0.3}] $right [expr {$y_vout + 0.3}]
stack 1 3 [expr {$left + 0.2}] $y_tie_low
rect m3 $left [expr {$y_tie_low - 0.3}] [expr {$left + 0.6}] [expr {$y_tie_low + 0.3}]

set pin(VIN) [list m3 [expr {$left + 0.3}] $y_top]
set pin(X) [list m3 [expr {$right - 0.3}] $y_bottom]
set pin(VOUT) [list m3 [expr {$right - 0.3}] $y_vout]
set pin(VSS) [list m3 [expr {$left + 0.3}] $y_tie_low]
ports {VIN X VOUT VSS}
finish
