# sizes from circuits/majortrim_calsw.sp as total width and length in um and fingers
array set size {
    XNI  {nmos 0.5 0.13 1}
    XPI  {pmos 1   0.13 1}
    XNO1 {nmos 0.5 0.13 1}
    XNO2 {nmos 0.5 0.13 1}
    XPO1 {pmos 2   0.13 1}
    XPO2 {pmos 2   0.13 1}
    XNS  {nmos 0.5 0.13 1}
    XPS  {pmos 1   0.13 1}
    XSN  {nmos 10  0.13 2}
    XSP  {pmos 50  0.13 10}
    XHN  {nmos 2   0.13 1}
    XHP  {pmos 4   0.13 1}
    XGN  {nmos 40  0.13 8}
    XGP  {pmos 80  0.13 16}
    XDN  {nmos 0.5 0.13 1}
    XDP  {nmos 0.5 0.13 1}
}

source layout/draw.tcl
begin majortrim_calsw

lassign [fingers XSN] - w_row l_gate
foreach name {XSN XSP XGN XGP} {
    if {[lrange [fingers $name] 1 2] ne [list $w_row $l_gate]} {
        error "$name shares the switch rows with XSN, so it must have its finger"
    }
    if {[lindex $size($name) 3] % 2 != 0} {
        error "$name must have an even number of fingers, with both outer columns on X or VCM"
    }
    set nf($name) [lindex $size($name) 3]
}
if {$w_row < 5.0} {
    error "the switch fingers must be at least 5 um wide to carry four tracks"
}
foreach name {XNI XPI XNO1 XNO2 XPO1 XPO2 XNS XPS XHN XHP XDN XDP} {
    if {[lrange $size($name) 2 end] ne [list $l_gate 1]} {
        error "$name must be one finger of $l_gate um, as the logic and shunt are drawn"
    }
}
# the shunt devices lie at the row edge next to the gate lines and reach the two tracks there
if {[lindex [fingers XHN] 1] < 2.0 || [lindex [fingers XHP] 1] < 2.0} {
    error "XHN and XHP must be at least 2 um wide to reach their two tracks"
}

# heights: VSS strap, nmos row, six gate lines, pmos row, VDD strap
set strap 1.0
set y_n [expr {$strap + 0.8 + $w_row / 2.0}]
set y_gn [expr {$y_n + $w_row / 2.0 + 0.22}]
for {set k 1} {$k <= 5} {incr k} {
    set y_line($k) [expr {$y_gn + 0.9 * $k}]
}
set y_gp $y_line(5)
set y_p [expr {$y_gp + $w_row / 2.0 + 0.22}]
set top [expr {$y_p + $w_row / 2.0 + 0.8 + $strap}]
set y_vss [expr {$strap / 2.0}]
set y_vdd [expr {$top - $strap / 2.0}]
set y_cal $y_line(1)
set y_pdb $y_line(2)
set y_pd $y_line(3)
set y_calb $y_line(4)

# metal3 tracks over the rows, two over each half of a finger
array set track [list \
    n,X [expr {$y_n - 1.95}] n,GP [expr {$y_n - 0.85}] n,GN [expr {$y_n + 0.9}] n,VCM [expr {$y_n + 1.95}] \
    p,VCM [expr {$y_p - 1.95}] p,GN [expr {$y_p - 0.9}] p,GP [expr {$y_p + 0.85}] p,X [expr {$y_p + 1.95}]]

# columns: logic, series switch, shunt switch, gp switch, power-down pulls, the GN and GP trunks
set pitch 1.6
foreach name {a b c d} k {0 1 2 3} {
    set x_$name [expr {1.0 + $k * $pitch}]
}
set x_series [expr {$x_d + 1.65 + [width $nf(XSP) $l_gate] / 2.0}]
set x_shunt [expr {$x_series + [width $nf(XSP) $l_gate] / 2.0 + 1.9}]
set x_gp [expr {$x_shunt + 1.9 + [width $nf(XGP) $l_gate] / 2.0}]
set x_dn [expr {$x_gp + [width $nf(XGP) $l_gate] / 2.0 + 1.6}]
set x_dp [expr {$x_dn + $pitch}]
set x_gn_trunk [expr {$x_dp + 1.5}]
set x_gp_trunk [expr {$x_gn_trunk + 1.4}]
set right [expr {$x_gp_trunk + 0.8}]
set x_x_trunk [expr {$x_a + 0.8}]
set x_vcm_trunk [expr {$x_c + 0.8}]


proc m1_line {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc m2_line {x y1 y2} {
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc m3_line {x1 x2 y {half 0.15}} {
    rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# four cuts in a square, or two on top of each other, with the notches between their pads filled
proc via_group {level x y {across 1}} {
    set half [expr {$across ? 0.205 : 0}]
    foreach dx [expr {$across ? {-0.205 0.205} : {0}}] {
        foreach dy {-0.205 0.205} {
            via $level [expr {$x + $dx}] [expr {$y + $dy}]
        }
    }
    rect m$level [expr {$x - $half - 0.11}] [expr {$y - 0.36}] [expr {$x + $half + 0.11}] [expr {$y + 0.36}]
    rect m[expr {$level + 1}] [expr {$x - $half - 0.155}] [expr {$y - 0.315}] [expr {$x + $half + 0.155}] [expr {$y + 0.315}]
}

# a 0.6 um track with two via2 on each column given
proc track_line {y x1 x2 xs} {
    m3_line $x1 $x2 $y 0.3
    foreach x $xs {
        via_group 2 $x $y 0
    }
}

proc columns {name ks} {
    return [lmap k $ks {column $name $k}]
}

# a 0.6 um metal3 pad on the left or right edge
proc edge_pad {name side y} {
    global right
    set x [expr {$side eq "left" ? 0.3 : $right - 0.3}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    set ::pin($name) [list m3 $x $y]
}

# one-finger device, nmos against the top of its row, pmos against the bottom of its row
proc one_finger {name x args} {
    global y_n y_p w_row l_gate
    lassign [fingers $name] type w
    set y [expr {$type eq "nmos" ? $y_n + ($w_row - $w) / 2.0 : $y_p - ($w_row - $w) / 2.0}]
    mos $name $type $w $l_gate 1 $x $y topc 0 botc 0 {*}$args
    return $y
}

# gate poly between the rows' facing edges, or up to a contact for an nmos alone
proc gate_poly {x y1 y2} {
    global l_gate
    rect poly [expr {$x - $l_gate / 2.0}] $y1 [expr {$x + $l_gate / 2.0}] $y2
}

proc to_vss {x y} {
    global strap
    rect m1 [expr {$x - 0.13}] $strap [expr {$x + 0.13}] $y
}

proc to_vdd {x y} {
    global top strap
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$top - $strap}]
}

# switch finger rows, gates joined by the kit's bar on the side facing the gate lines
proc finger_row {name x y} {
    global l_gate
    lassign [fingers $name] type w - nf
    set side [expr {$type eq "nmos" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    # the columns stop short of the ends, so that a via2 on the gate bar keeps its metal2 space
    mos $name $type $w $l_gate $nf $x $y {*}$side conn_gates 1 viasrc 90 viadrn 90
}


# logic: cal inverter, nor of cal and pd (son), son inverter (soff)

set y_sn [one_finger XNI $x_a viasrc 0]
one_finger XNO1 $x_b viasrc 0
one_finger XNO2 $x_c viasrc 0
one_finger XNS $x_d viasrc 0
set y_pi [one_finger XPI $x_a viasrc 0]
set y_po [one_finger XPO1 $x_b viasrc 0]
one_finger XPO2 $x_c viasrc 0 viadrn 0
set y_ps [one_finger XPS $x_d viasrc 0]
set n_edge [expr {$y_n + $w_row / 2.0}]
set p_edge [expr {$y_p - $w_row / 2.0}]
foreach x [list $x_a $x_b $x_c $x_d] {
    gate_poly $x $n_edge $p_edge
    to_vss [expr {$x + 0.255}] $y_sn
}
# a tie just below the small nmos
set y_tie [expr {$y_sn - 0.8}]
ptap [expr {$x_a - 0.4}] [expr {$x_d + 0.6}] $y_tie
foreach x [list $x_a $x_c $x_d] y [list $y_pi $y_po $y_ps] {
    to_vdd [expr {$x + 0.255}] $y
}

# drains on metal2: calb, son (with XNO2 joined at the nmos row) and soff
m2_line [expr {$x_a - 0.255}] $y_sn $y_pi
m2_line [expr {$x_b - 0.255}] $y_sn $y_po
m2_line [expr {$x_d - 0.255}] $y_sn $y_ps
rect m2 [expr {$x_b - 0.355}] [expr {$y_sn - 0.1}] [expr {$x_c - 0.155}] [expr {$y_sn + 0.1}]
rect m1 [expr {$x_b + 0.125}] [expr {$y_po - 0.13}] [expr {$x_c - 0.125}] [expr {$y_po + 0.13}]

# cal on both gates of columns a and b, pd on column c, son back to column d
polycontact $x_a $y_cal
polycontact $x_b $y_cal
m1_line [expr {$x_a - 0.13}] [expr {$x_b + 0.13}] $y_cal
stack 1 3 [expr {$x_a + 0.8}] $y_cal
polycontact $x_c $y_pd
m1_line [expr {$x_c - 0.13}] [expr {$x_c + 0.8}] $y_pd
stack 1 3 [expr {$x_c + 0.7}] $y_pd
polycontact $x_d $y_pdb
via 1 [expr {$x_b - 0.255}] $y_pdb
m1_line [expr {$x_b - 0.4}] [expr {$x_d + 0.13}] $y_pdb


# series switch, X on even columns and GN on odd ones, in both rows

finger_row XSN $x_series $y_n
finger_row XSP $x_series $y_p
gatebar XSN top [range 0 [expr {$nf(XSN) - 1}]] [expr {$x_b - 0.41}] [expr {[gate XSN [expr {$nf(XSN) - 1}]] + 0.15}]
via 2 [expr {$x_b - 0.255}] $y_gn
gatebar XSP bottom [range 0 [expr {$nf(XSP) - 1}]] [expr {$x_d - 0.41}] [expr {[gate XSP [expr {$nf(XSP) - 1}]] + 0.15}]
via 2 [expr {$x_d - 0.255}] $y_gp


# shunt switch, VCM on the left column and GN on the right

set w_hn [lindex [fingers XHN] 1]
set w_hp [lindex [fingers XHP] 1]
mos XHN nmos $w_hn $l_gate 1 $x_shunt [expr {$n_edge - $w_hn / 2.0}] topc 1 botc 0 viasrc 90 viadrn 90
mos XHP pmos $w_hp $l_gate 1 $x_shunt [expr {$p_edge + $w_hp / 2.0}] topc 0 botc 1 viasrc 90 viadrn 90
# the kit's gate pad on one finger is below the metal2 area
foreach y [list $y_gn $y_gp] {
    rect m2 [expr {$x_shunt - 0.45}] [expr {$y - 0.155}] [expr {$x_shunt + 0.45}] [expr {$y + 0.155}]
}
gatebar XHN top {0} [expr {$x_shunt - 0.3}] [expr {$x_shunt + 0.3}]
gatebar XHP bottom {0} [expr {$x_shunt - 0.3}] [expr {$x_shunt + 0.3}]
rect m3 [expr {$x_shunt - 0.3}] $y_gn [expr {$x_shunt + 0.3}] $y_cal
rect m3 [expr {$x_shunt - 0.3}] $y_calb [expr {$x_shunt + 0.3}] $y_gp


# gp switch, VCM on even columns and GP on odd ones

finger_row XGN $x_gp $y_n
finger_row XGP $x_gp $y_p
foreach name {XGN XGP} side {top bottom} {
    set last [expr {$nf($name) - 1}]
    gatebar $name $side [range 0 $last] [expr {[gate $name 0] - 0.15}] [expr {[gate $name $last] + 0.15}]
}
rect m3 [expr {$x_gp - 0.3}] $y_gn [expr {$x_gp + 0.3}] $y_pdb
rect m3 [expr {$x_gp - 0.3}] $y_pd [expr {$x_gp + 0.3}] $y_gp


# power-down pulls on GN and GP, gates on the pd line

foreach name {XDN XDP} x [list $x_dn $x_dp] net {GN GP} {
    one_finger $name $x viasrc 0
    gate_poly $x $n_edge $y_pd
    polycontact $x $y_pd
    to_vss [expr {$x + 0.255}] $y_sn
    m2_line [expr {$x - 0.255}] $track(n,$net) $y_sn
}
ptap [expr {$x_dn - 0.4}] [expr {$x_dp + 0.6}] $y_tie
m1_line [expr {$x_dn - 0.13}] [expr {$x_dp + 0.13}] $y_pd
stack 1 3 [expr {$x_dn + 0.8}] $y_pd


# gate lines from the left edge

edge_pad CAL left $y_cal
m3_line 0 [expr {$x_shunt + 0.3}] $y_cal
edge_pad PDB left $y_pdb
m3_line 0 [expr {$x_gp + 0.3}] $y_pdb
edge_pad PD left $y_pd
m3_line 0 [expr {$x_dn + 1.1}] $y_pd
via 2 [expr {$x_a - 0.255}] $y_calb
m3_line [expr {$x_a - 0.41}] [expr {$x_shunt + 0.3}] $y_calb


# tracks, X and VCM joined at the left, GN and GP at the right

foreach name {XSN XSP XGN XGP} {
    set even($name) [columns $name [range 0 $nf($name) 2]]
    set odd($name) [columns $name [range 1 $nf($name) 2]]
    set end($name) [expr {[column $name $nf($name)] + 0.3}]
}
track_line $track(n,X) 0 $end(XSN) $even(XSN)
track_line $track(p,X) [expr {$x_x_trunk - 0.5}] $end(XSP) $even(XSP)
track_line $track(n,VCM) 0 $end(XGN) [concat [column XHN 0] $even(XGN)]
track_line $track(p,VCM) [expr {$x_vcm_trunk - 0.5}] $end(XGP) [concat [column XHP 0] $even(XGP)]
track_line $track(n,GN) [expr {[column XSN 1] - 0.3}] $right [concat $odd(XSN) [column XHN 1] [expr {$x_dn - 0.255}]]
track_line $track(p,GN) [expr {[column XSP 1] - 0.3}] [expr {$x_gn_trunk + 0.5}] [concat $odd(XSP) [column XHP 1]]
track_line $track(n,GP) [expr {[column XGN 1] - 0.3}] $right [concat $odd(XGN) [expr {$x_dp - 0.255}]]
track_line $track(p,GP) [expr {[column XGP 1] - 0.3}] [expr {$x_gp_trunk + 0.5}] $odd(XGP)
foreach net {X VCM GN GP} x [list $x_x_trunk $x_vcm_trunk $x_gn_trunk $x_gp_trunk] {
    rect m4 [expr {$x - 0.5}] [expr {$track(n,$net) - 0.4}] [expr {$x + 0.5}] [expr {$track(p,$net) + 0.4}]
    via_group 3 $x $track(n,$net)
    via_group 3 $x $track(p,$net)
}
set pin(X) [list m3 0.3 $track(n,X)]
set pin(VCM) [list m3 0.3 $track(n,VCM)]
set pin(GN) [list m3 [expr {$right - 0.3}] $track(n,GN)]
set pin(GP) [list m3 [expr {$right - 0.3}] $track(n,GP)]


# straps, ties and well

foreach y [list $y_vss $y_vdd] {
    foreach layer {m1 m2 m3} {
        rect $layer 0 [expr {$y - $strap / 2.0}] $right [expr {$y + $strap / 2.0}]
    }
    for {set x 0.6} {$x < $right - 0.5} {set x [expr {$x + 1.0}]} {
        stack 1 3 $x $y
    }
}
ptap 0.3 [expr {$right - 0.3}] $y_vss
ntap 0.35 [expr {$right - 0.35}] $y_vdd
rect nwell 0 [expr {$y_gp - 0.45}] $right $top

set pin(VDD) [list m3 0.2 $y_vdd]
set pin(VSS) [list m3 0.2 $y_vss]
ports {X GN GP VCM CAL PD PDB VDD VSS}
finish
