# sizes from circuits/majortrim_detect.sp as total width and length in um and fingers
array set size {
    XNI {nmos 0.5 0.13 1}
    XPI {pmos 1   0.13 1}
    XTN {nmos 0.5 0.13 1}
    XTP {pmos 1   0.13 1}
    XCL {nmos 0.5 0.13 1}
    XN1 {nmos 0.5 0.13 1}
    XP1 {pmos 1   0.13 1}
    XN2 {nmos 0.5 0.13 1}
    XP2 {pmos 1   0.13 1}
}

source layout/draw.tcl
begin majortrim_detect

foreach name [array names size] {
    if {[lrange $size($name) 2 end] ne {0.13 1}} {
        error "$name must be one finger of 0.13 um, as the row is drawn"
    }
}
lassign [fingers XN1] - w_n l_gate
lassign [fingers XP1] - w_p
foreach name {XNI XTN XCL XN2} {
    if {[lindex [fingers $name] 1] != $w_n} {
        error "$name shares the nmos row with XN1, so it must have its width"
    }
}
foreach name {XPI XTP XP2} {
    if {[lindex [fingers $name] 1] != $w_p} {
        error "$name shares the pmos row with XP1, so it must have its width"
    }
}

# heights: VSS strap, nmos, two gate contact rows, pmos, VDD strap
set strap 0.6
set y_n [expr {1.0 + $w_n / 2.0}]
set y_a [expr {$y_n + $w_n / 2.0 + 0.5}]
set y_b [expr {$y_a + 0.6}]
set y_p [expr {$y_b + 0.5 + $w_p / 2.0}]
set y_vdd [expr {$y_p + $w_p / 2.0 + 0.7}]
set top [expr {$y_vdd + 0.4}]
set y_det [expr {($y_a + $y_b) / 2.0}]

# columns: cal inverter, input switch, clamp, first and second inverter
set pitch 1.6
for {set k 0} {$k < 5} {incr k} {
    set x$k [expr {1.5 + $k * $pitch}]
}
set right [expr {$x4 + 1.3}]

proc nmos_at {name x args} {
    global y_n w_n l_gate
    mos $name nmos $w_n $l_gate 1 $x $y_n topc 0 botc 0 {*}$args
}

proc pmos_at {name x args} {
    global y_p w_p l_gate
    mos $name pmos $w_p $l_gate 1 $x $y_p topc 0 botc 0 {*}$args
}

# metal1 from a diffusion column to the strap below or above it
proc to_vss {x} {
    global strap y_n
    rect m1 [expr {$x - 0.13}] $strap [expr {$x + 0.13}] $y_n
}

proc to_vdd {x} {
    global top strap y_p
    rect m1 [expr {$x - 0.13}] $y_p [expr {$x + 0.13}] [expr {$top - $strap}]
}

proc poly_line {x y1 y2} {
    global l_gate
    rect poly [expr {$x - $l_gate / 2.0}] $y1 [expr {$x + $l_gate / 2.0}] $y2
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

# a port pad of metal3 on the left or right edge
proc edge_pad {name side y} {
    global right
    set x [expr {$side eq "left" ? 0.3 : $right - 0.3}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    set ::pin($name) [list m3 $x $y]
    return $x
}

# inverter: drains joined on metal2, gate contact on row y
proc inverter {name x y} {
    global y_n y_p w_n w_p
    nmos_at ${name}_n $x viasrc 0
    pmos_at ${name}_p $x viasrc 0
    poly_line $x [expr {$y_n + $w_n / 2.0}] [expr {$y_p - $w_p / 2.0}]
    polycontact $x $y
    m2_line [expr {$x - 0.255}] $y_n $y_p
    to_vss [expr {$x + 0.255}]
    to_vdd [expr {$x + 0.255}]
}

# cal inverter, cal on row a and calb taken from its drain on row b
inverter XI $x0 $y_a
via 1 [expr {$x0 - 0.255}] $y_b

# input switch: xtn gate on row a, xtp gate on row b, vout on the left column and di on the right
nmos_at XTN $x1
pmos_at XTP $x1
poly_line $x1 [expr {$y_n + $w_n / 2.0}] [expr {$y_a + 0.15}]
polycontact $x1 $y_a
poly_line $x1 [expr {$y_b - 0.15}] [expr {$y_p - $w_p / 2.0}]
polycontact $x1 $y_b
m2_line [expr {$x1 - 0.255}] $y_n $y_p
m2_line [expr {$x1 + 0.255}] $y_n $y_p

# clamp beside the switch, di joined on metal1 at the nmos and up to row a for the first inverter
nmos_at XCL $x2 viasrc 0 viadrn 0
poly_line $x2 [expr {$y_n + $w_n / 2.0}] $y_b
polycontact $x2 $y_b
rect m1 [expr {$x1 + 0.125}] [expr {$y_n - 0.13}] [expr {$x2 - 0.125}] [expr {$y_n + 0.13}]
rect m1 [expr {$x2 - 0.385}] $y_n [expr {$x2 - 0.125}] $y_a
to_vss [expr {$x2 + 0.255}]

# the two inverters, d2 from the first drain on row b
inverter XI1 $x3 $y_a
via 1 [expr {$x3 - 0.255}] $y_b
inverter XI2 $x4 $y_b

# gate wiring: cal and di on row a, calb and d2 on row b
set x_cal [edge_pad CAL left $y_a]
stack 1 3 $x_cal $y_a
m1_line $x_cal [expr {$x1 + 0.13}] $y_a
m1_line [expr {$x2 - 0.385}] [expr {$x3 + 0.13}] $y_a
m1_line [expr {$x0 - 0.415}] [expr {$x2 + 0.13}] $y_b
m1_line [expr {$x3 - 0.415}] [expr {$x4 + 0.13}] $y_b

# vout and det on metal3 to their pads
edge_pad VOUT left $y_p
m3_line 0 [expr {$x1 - 0.1}] $y_p
via 2 [expr {$x1 - 0.255}] $y_p
edge_pad DET right $y_det
via 2 [expr {$x4 - 0.255}] $y_det
m3_line [expr {$x4 - 0.41}] $right $y_det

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
ports {VOUT DET CAL VDD VSS}
finish
