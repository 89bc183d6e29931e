# sizes from circuits/majortrim_pdgate.sp as total width and length in um and fingers
array set size {
    XNB  {nmos 1 0.13 1}
    XPB  {pmos 2 0.13 1}
    XNC1 {nmos 1 0.13 1}
    XNC2 {nmos 1 0.13 1}
    XPC1 {pmos 1 0.13 1}
    XPC2 {pmos 1 0.13 1}
    XNC  {nmos 1 0.13 1}
    XPC  {pmos 2 0.13 1}
    XNP1 {nmos 1 0.13 1}
    XNP2 {nmos 1 0.13 1}
    XPP1 {pmos 1 0.13 1}
    XPP2 {pmos 1 0.13 1}
    XNP  {nmos 1 0.13 1}
    XPP  {pmos 2 0.13 1}
}

source layout/draw.tcl
begin majortrim_pdgate

foreach name [array names size] {
    if {[lrange $size($name) 2 end] ne {0.13 1}} {
        error "$name must be one finger of 0.13 um, as the row is drawn"
    }
}
lassign [fingers XNB] - w_n l_gate
foreach name {XNC1 XNC2 XNC XNP1 XNP2 XNP} {
    if {[lindex [fingers $name] 1] != $w_n} {
        error "$name shares the nmos row with XNB, so it must have its width"
    }
}
if {[lindex [fingers XPC] 1] != [lindex [fingers XPB] 1] || [lindex [fingers XPP] 1] != [lindex [fingers XPB] 1]} {
    error "the output inverters are drawn with the pd inverter's pmos"
}

# heights: VSS strap, nmos, two gate contact rows, pmos, VDD strap
set w_p [lindex [fingers XPB] 1]
set strap 0.6
set y_n [expr {1.0 + $w_n / 2.0}]
set y_a [expr {$y_n + $w_n / 2.0 + 0.5}]
set y_b [expr {$y_a + 0.6}]
set y_p [expr {$y_b + 0.5 + $w_p / 2.0}]
set y_vdd [expr {$y_p + $w_p / 2.0 + 0.7}]
set top [expr {$y_vdd + 0.4}]

# metal3 tracks: pdb low, cal and calg in the middle, preset and presetg high
set y_low $y_n
set y_middle [expr {$y_b + 0.6}]
set y_high [expr {$y_middle + 1.3}]

# columns: pd inverter, then for cal and for preset the nand with pdb and the output inverter
set pitch 1.6
for {set k 0} {$k < 7} {incr k} {
    set x$k [expr {1.5 + $k * $pitch}]
}
set right [expr {$x6 + 1.3}]

# pmos centred on the row, a narrower one with its bottom edge on the row's
proc place_mos {name type x w args} {
    global y_n y_p w_p l_gate
    set y [expr {$type eq "nmos" ? $y_n : $y_p - ($w_p - $w) / 2.0}]
    mos $name $type $w $l_gate 1 $x $y topc 0 botc 0 {*}$args
}

# metal1 from a diffusion column to the strap below or above it
proc to_vss {x} {
    global strap y_n
    rect m1 [expr {$x - 0.13}] $strap [expr {$x + 0.13}] $y_n
}

proc to_vdd {x y} {
    global top strap
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$top - $strap}]
}

proc m1_line {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc m2_line {x y1 y2} {
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc m3_line {x1 x2 y} {
    rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# gate poly across the gap, with its contact on row y
proc gate_column {x y} {
    global y_n w_n y_p w_p l_gate
    rect poly [expr {$x - $l_gate / 2.0}] [expr {$y_n + $w_n / 2.0}] [expr {$x + $l_gate / 2.0}] [expr {$y_p - $w_p / 2.0}]
    polycontact $x $y
}

# a port pad of metal3 on the left or right edge
proc edge_pad {name side y} {
    global right
    set x [expr {$side eq "left" ? 0.3 : $right - 0.3}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    set ::pin($name) [list m3 $x $y]
    return $x
}

# inverter: drains joined on metal2, gate contact on row y
proc inverter {x y nmos pmos} {
    global y_n y_p
    place_mos $nmos nmos $x [lindex [fingers $nmos] 1] viasrc 0
    place_mos $pmos pmos $x [lindex [fingers $pmos] 1] viasrc 0
    gate_column $x $y
    m2_line [expr {$x - 0.255}] $y_n $y_p
    to_vss [expr {$x + 0.255}]
    to_vdd [expr {$x + 0.255}] $y_p
}

# nand of pdb and an input: the pmos pair shares its output column, the input's nmos sits on top
# of the series stack and takes the output up to row a, where the middle of the pmos pair joins it
proc nand {x_pdb x_input nmos_pdb nmos_input pmos_pdb pmos_input} {
    global y_n y_a y_b y_p w_p
    set w_small [lindex [fingers $pmos_pdb] 1]
    if {[lindex [fingers $pmos_input] 1] != $w_small} {
        error "$pmos_pdb and $pmos_input must have the same width"
    }
    set y_small [expr {$y_p - ($w_p - $w_small) / 2.0}]
    foreach x [list $x_pdb $x_input] nmos [list $nmos_pdb $nmos_input] pmos [list $pmos_pdb $pmos_input] {
        place_mos $nmos nmos $x [lindex [fingers $nmos] 1] viasrc 0 viadrn 0
        place_mos $pmos pmos $x $w_small viasrc 0 viadrn 0
    }
    gate_column $x_pdb $y_a
    gate_column $x_input $y_b
    set x_middle [expr {($x_pdb + $x_input) / 2.0}]
    rect m1 [expr {$x_pdb + 0.125}] [expr {$y_n - 0.15}] [expr {$x_input - 0.125}] [expr {$y_n + 0.15}]
    rect m1 [expr {$x_pdb + 0.125}] [expr {$y_small - 0.15}] [expr {$x_input - 0.125}] [expr {$y_small + 0.15}]
    via 1 $x_middle $y_small
    m2_line $x_middle $y_a $y_small
    via 1 $x_middle $y_a
    rect m1 [expr {$x_input + 0.125}] $y_n [expr {$x_input + 0.385}] $y_a
    to_vss [expr {$x_pdb - 0.255}]
    to_vdd [expr {$x_pdb - 0.255}] $y_small
    to_vdd [expr {$x_input + 0.255}] $y_small
    return $x_middle
}

# pd inverter, pd from its pad on row a
inverter $x0 $y_a XNB XPB
set x_pd [edge_pad PD left $y_a]
stack 1 3 $x_pd $y_a
m1_line $x_pd [expr {$x0 + 0.13}] $y_a

# the cal and preset gates
set x_caln [nand $x1 $x2 XNC2 XNC1 XPC2 XPC1]
inverter $x3 $y_a XNC XPC
m1_line [expr {$x_caln - 0.16}] [expr {$x3 + 0.13}] $y_a
set x_presetn [nand $x4 $x5 XNP2 XNP1 XPP2 XPP1]
inverter $x6 $y_a XNP XPP
m1_line [expr {$x_presetn - 0.16}] [expr {$x6 + 0.13}] $y_a

# pdb on the low track from the pd inverter to the nand gates and its pad
via 2 [expr {$x0 - 0.255}] $y_low
edge_pad PDB right $y_low
m3_line [expr {$x0 - 0.41}] $right $y_low
foreach x [list $x1 $x4] {
    via 2 $x $y_low
    m2_line $x $y_low $y_a
    via 1 $x $y_a
    m1_line [expr {$x - 0.2}] [expr {$x + 0.2}] $y_a
}

# cal and preset from their pads down to the input gates on row b
foreach name {CAL PRESET} y [list $y_middle $y_high] x [list $x2 $x5] {
    edge_pad $name left $y
    m3_line 0 [expr {$x + 0.155}] $y
    via 2 $x $y
    m2_line $x $y_b $y
    via 1 $x $y_b
    m1_line [expr {$x - 0.2}] [expr {$x + 0.2}] $y_b
}

# calg and presetg from the output drains to their pads
foreach name {CALG PRESETG} y [list $y_middle $y_high] x [list $x3 $x6] {
    set x_drain [expr {$x - 0.255}]
    if {$y > $y_p} {
        m2_line $x_drain $y_p $y
    }
    via 2 $x_drain $y
    edge_pad $name right $y
    m3_line [expr {$x_drain - 0.155}] $right $y
}

# straps, ties and well
foreach layer {m1 m2 m3} {
    rect $layer 0 0 $right $strap
    rect $layer 0 [expr {$top - $strap}] $right $top
}
for {set x 0.6} {$x < $right - 0.4} {set x [expr {$x + 1.6}]} {
    stack 1 3 $x [expr {$strap / 2.0}]
    stack 1 3 $x $y_vdd
}
ptap 0.1 [expr {$right - 0.1}] [expr {$strap / 2.0}]
ntap 0.35 [expr {$right - 0.35}] $y_vdd
rect nwell 0 [expr {$y_p - $w_p / 2.0 - 0.31}] $right $top

set pin(VDD) [list m3 0.3 $y_vdd]
set pin(VSS) [list m3 0.3 [expr {$strap / 2.0}]]
ports {PD CAL PRESET PDB CALG PRESETG VDD VSS}
finish
