# sizes from circuits/majortrim_core.sp as total width and length in um and fingers
array set size {
    M1        {nmos 108  1.2  18}
    M2        {nmos 108  1.2  18}
    M3        {pmos 70   0.8  14}
    M4        {pmos 70   0.8  14}
    MXP       {pmos 35   0.8  8}
    MXN       {nmos 2.25 0.8  1}
    M5        {nmos 90   2    18}
    M6        {pmos 360  0.8  72}
    M7C       {nmos 500  1    100}
    M7        {nmos 250  2    50}
    MPN       {nmos 1    0.13 1}
    MPP       {pmos 2    0.13 1}
    XSH       {nmos 1    0.13 1}
    XSA       {nmos 1    0.13 1}
    XSB       {nmos 1    0.13 1}
    XPO       {pmos 1    0.13 1}
    XPD       {pmos 1    0.13 1}
    inverter  {nmos 0.5  0.13 1 pmos 1 0.13 1}
    unit      {nmos 0.5  8    1}
    RZ        {rppd 1    9}
    CC        {cap_cmim 32 32}
}

# dac units with the top row first, digit k for a unit of group TRIMk and H for the half-step unit
set dac_map {
    3545
    5254
    3545
    5154
    3545
    5254
    3545
    5H54
    4505
    5453
    4525
    5453
    4515
    5453
    4525
    5453
}

source layout/draw.tcl
begin majortrim_core

foreach {one other} {M1 M2 M3 M4 XSA XSB} {
    if {[lrange $size($one) 1 end] ne [lrange $size($other) 1 end]} {
        error "$one and $other share one row, so they must have the same size"
    }
}

# amplifier rows: row centres y1 to y5 from the bottom, substrate ties in the gaps

set gap 1.6
lassign [fingers M1] - w_pair l_pair nf_pair
lassign [fingers M3] - w_load l_load nf_load
lassign [fingers M5] - w_tail l_tail nf_tail
lassign [fingers M6] - w_out l_out nf_out
lassign [fingers M7C] - w_casc l_casc nf_casc
lassign [fingers M7] - w_sink l_sink nf_sink
lassign [fingers MXP] - w_mxp l_mxp nf_mxp
lassign [fingers MXN] - w_mxn l_mxn nf_mxn
if {$nf_mxn != 1} {
    error "MXN is drawn as one finger in the gap between the columns"
}

set half1 [expr {max($w_tail, $w_sink) / 2.0 + 0.37}]
set half3 [expr {max($w_pair, $w_casc, $w_mxn) / 2.0 + 0.37}]
set half5 [expr {max($w_load, $w_mxp, $w_out) / 2.0 + 0.37}]
set y1 0
set y2 [expr {$y1 + 2 * $half1 + $gap}]
set y3 [expr {$y2 + $half1 + $gap + $half3}]
set y4 [expr {$y3 + 2 * $half3 + $gap}]
set y5 [expr {$y4 + $half3 + 3.0 + $half5}]
set rails [list [expr {$y1 - $half1 - $gap / 2.0}] [expr {$y1 + $half1 + $gap / 2.0}] \
    [expr {$y2 + $half1 + $gap / 2.0}] [expr {$y3 + $half3 + $gap / 2.0}]]
set vdd_rail [expr {$y5 + $half5 + $gap / 2.0}]
set top [expr {$vdd_rail + 0.6}]

# pair, tail and load in the left column, output stage in the right, MXN and the bias trunks between
set n_tail [expr {$nf_tail / 2}]
set n_sink [expr {$nf_sink / 2}]
set n_casc [expr {$nf_casc / 2}]
set n_load [expr {2 * $nf_load}]
set dummy_pair [width 1 $l_pair]
set dummy_load [width 1 $l_load]
set offset_pair [expr {([width $nf_pair $l_pair] + $dummy_pair) / 2.0 + 0.4}]
set offset_load [expr {([width $n_load $l_load] + $dummy_load) / 2.0 + 0.4}]
set half_left [expr {max($offset_pair + $dummy_pair / 2.0, $offset_load + $dummy_load / 2.0)}]
set half_right [expr {max([width $n_sink $l_sink], [width $n_casc $l_casc], [width $nf_out $l_out]) / 2.0}]
set left 0.0
set x_left [expr {$left + $half_left}]
set x_mxp [expr {$x_left + $offset_load + $dummy_load / 2.0 + 1.4 + [width $nf_mxp $l_mxp] / 2.0}]
set x_left_end [expr {max($x_left + $half_left, $x_mxp + [width $nf_mxp $l_mxp] / 2.0)}]
set x_gap [expr {$x_left_end + 4.0}]
set x_right [expr {$x_left_end + 8.5 + $half_right}]
set x_right_end [expr {$x_right + $half_right}]

# pair in common centroid, ABBA over BAAB, with dummies at the ends
foreach row {a b} y [list $y3 $y4] pattern {ABBA BAAB} {
    mos pair_$row nmos $w_pair $l_pair $nf_pair $x_left $y
    foreach side {-1 1} {
        set x [expr {$x_left + $side * $offset_pair}]
        mos dummy_$row$side nmos $w_pair $l_pair 1 $x $y
        rect m1 [expr {$x - $dummy_pair / 2.0}] [expr {$y - $w_pair / 2.0 - 0.37}] [expr {$x + $dummy_pair / 2.0}] [expr {$y + $w_pair / 2.0 + 0.37}]
        rect m1 [expr {$x - $dummy_pair / 2.0}] [lindex $rails 3] [expr {$x + $dummy_pair / 2.0}] $y
    }
    set a {}
    set b {}
    for {set k 0} {$k < $nf_pair} {incr k} {
        lappend [expr {[string index $pattern [expr {$k % 4}]] eq "A" ? "a" : "b"}] $k
    }
    # drain column k is finger k's, the last column that of the finger on its left
    set d1 {}
    set o1 {}
    for {set k 0} {$k <= $nf_pair} {incr k 2} {
        lappend [expr {($k == $nf_pair ? $k - 1 : $k) in $a ? "d1" : "o1"}] $k
    }
    set x1 [column pair_$row 0]
    set x2 [column pair_$row $nf_pair]
    bus pair_$row $d1 1.6 2.8 $x1 $x2
    bus pair_$row [range 1 $nf_pair 2] -0.6 0.6 $x1 $x2
    bus pair_$row $o1 -2.8 -1.6 $x1 $x2
    gatebar pair_$row top $a [expr {$left - 1.6}] $x2
    gatebar pair_$row bottom $b $x1 [expr {$x_left_end + 1.4}]
}

# tail below the pair and M7 beside it, on one VBN gate line
foreach row {a b} y [list $y1 $y2] {
    mos tail_$row nmos $w_tail $l_tail $n_tail $x_left $y
    mos sink_$row nmos $w_sink $l_sink $n_sink $x_right $y
    bus tail_$row [range 0 $n_tail 2] 0.4 1.9 [column tail_$row 0] [column tail_$row $n_tail]
    bus tail_$row [range 1 $n_tail 2] -1.9 -0.4 [expr {$left - 3.0}] [column tail_$row $n_tail]
    bus sink_$row [range 0 $n_sink 2] 0.4 1.9 [column sink_$row 0] [column sink_$row $n_sink]
    bus sink_$row [range 1 $n_sink 2] -1.9 -0.4 [column sink_$row 0] [expr {$x_right_end + 3.0}]
    gatebar tail_$row top [range 0 [expr {$n_tail - 1}]] [column tail_$row 0] [column sink_$row $n_sink]
    foreach k [range 0 [expr {$n_sink - 1}]] {
        via 2 [gate sink_$row $k] [pad sink_$row top]
    }
}

# M7C above M7, its bias diode MXN in the gap
foreach row {a b} y [list $y3 $y4] {
    mos casc_$row nmos $w_casc $l_casc $n_casc $x_right $y
    bus casc_$row [range 0 $n_casc 2] 0.4 1.9 [column casc_$row 0] [column casc_$row $n_casc]
    bus casc_$row [range 1 $n_casc 2] -1.9 -0.4 [column casc_$row 0] [column casc_$row $n_casc]
    gatebar casc_$row top [range 0 [expr {$n_casc - 1}]] [expr {$x_gap + 2.5}] [column casc_$row $n_casc]
}
# the diode is closed on metal1, since the kit's metal2 on a narrow column is below the minimum area
mos MXN nmos $w_mxn $l_mxn 1 $x_gap $y4 viasrc 0 viadrn 0
set x [column MXN 0]
set y [pad MXN top]
rect m1 [expr {$x - 0.13}] $y4 [expr {$x + 0.13}] [expr {$y + 0.13}]
rect m1 [expr {$x - 0.13}] [expr {$y - 0.13}] [gate MXN 0] [expr {$y + 0.13}]
via 2 [gate MXN 0] $y
rect m3 [expr {[gate MXN 0] - 0.145}] [expr {$y - 0.145}] [expr {$x_gap + 3.0}] [expr {$y + 0.145}]
set x [column MXN 1]
rect m1 [expr {$x - 0.13}] [expr {$y4 - 0.15}] [expr {$x_gap + 3.05}] [expr {$y4 + 0.15}]
rect m1 [expr {$x_gap + 2.75}] [lindex $rails 3] [expr {$x_gap + 3.05}] [expr {$y4 + 0.15}]

# load interdigitated ABBA between dummies, MXP beside it, M6 on the right
mos load pmos $w_load $l_load $n_load $x_left $y5
foreach side {-1 1} {
    set x [expr {$x_left + $side * $offset_load}]
    mos load_dummy$side pmos $w_load $l_load 1 $x $y5
    rect m1 [expr {$x - $dummy_load / 2.0}] [expr {$y5 - $w_load / 2.0 - 0.37}] [expr {$x + $dummy_load / 2.0}] $vdd_rail
}
set d1 {}
set o1 {}
for {set k 0} {$k <= $n_load} {incr k 2} {
    lappend [expr {[string index ABBA [expr {($k == $n_load ? $k - 1 : $k) % 4}]] eq "A" ? "d1" : "o1"}] $k
}
mos MXP pmos $w_mxp $l_mxp $nf_mxp $x_mxp $y5 topc 0
set x1 [column load 0]
set x2 [column load $n_load]
bus load $o1 1.2 [expr {$w_load / 2.0 + 0.365}] $x1 $x2
bus load [range 1 $n_load 2] -0.5 0.5 [expr {$left - 4.5}] $x2
gatebar load bottom [range 0 [expr {$n_load - 1}]] $x1 $x2

# MXP with its gates on the D1 bus, even columns on VDD and odd columns on the VBC line
set x_first [expr {[gate MXP 0] - 0.2}]
set x_last [expr {[gate MXP [expr {$nf_mxp - 1}]] + 0.2}]
bus load $d1 -2.6 -1.2 $x1 $x_last
gatebar MXP bottom [range 0 [expr {$nf_mxp - 1}]] $x_first $x_last
rect m3 [expr {$x_last - 0.345}] [pad MXP bottom] $x_last [expr {$y5 - 1.9}]
foreach k [range 0 $nf_mxp 2] {
    set x [column MXP $k]
    rect m1 [expr {$x - 0.13}] $y5 [expr {$x + 0.13}] $vdd_rail
}
foreach k [range 1 $nf_mxp 2] {
    via 2 [column MXP $k] [expr {$y5 + 0.5}]
}
rect m3 [expr {[column MXP 1] - 0.2}] [expr {$y5 + 0.355}] [expr {$x_gap + 3.5}] [expr {$y5 + 0.645}]

# the VDD bus lies between the O1 gate line and the VOUT bus, to keep O1 off VOUT
mos out pmos $w_out $l_out $nf_out $x_right $y5
bus out [range 0 $nf_out 2] -1.9 -0.4 [column out 0] [column out $nf_out]
bus out [range 1 $nf_out 2] 0.4 1.9 [column out 0] [expr {$x_right_end + 4.5}]
gatebar out top [range 0 [expr {$nf_out - 1}]] [expr {$x_left + 2.5}] [column out $nf_out]

# ties and well
foreach y $rails {
    ptap [expr {$left - 4.5}] [expr {$x_right_end + 4.5}] $y
}
ntap [expr {$left - 4.5}] [expr {$x_right_end + 4.5}] $vdd_rail
rect nwell [expr {$left - 5.0}] [expr {$y5 - $half5 - 0.5}] [expr {$x_right_end + 5.0}] $top

# trunks between the rows: TAIL, D1, O1, GN, GP, VBN, VBC, S7, VOUT, VSS and VDD
foreach x [list [expr {$x_left - 7}] [expr {$x_left + 7}]] {
    trunk $x $y1 $y4 [list [expr {$y1 + 1.15}] [expr {$y2 + 1.15}] $y3 $y4]
}
set x_d1 [expr {$x_left - 4}]
set x_o1 [expr {$x_left + 4}]
trunk $x_d1 $y3 $top [list [expr {$y3 + 2.2}] [expr {$y4 + 2.2}] [expr {$y5 - 1.9}]]
trunk $x_o1 $y3 $top [list [expr {$y3 - 2.2}] [expr {$y4 - 2.2}] [expr {$y5 + 1.7}]]
trunk [expr {$left - 1.0}] [pad pair_a top] [pad pair_b top] [list [pad pair_a top] [pad pair_b top]]
trunk [expr {$x_left_end + 0.8}] [pad pair_a bottom] [pad pair_b bottom] [list [pad pair_a bottom] [pad pair_b bottom]]
trunk $x_gap [pad tail_a top] [pad tail_b top] [list [pad tail_a top] [pad tail_b top]]
trunk [expr {$x_gap + 3.0}] [pad casc_a top] [expr {$y5 + 0.5}] [list [pad casc_a top] [pad casc_b top] [pad MXN top] [expr {$y5 + 0.5}]]
foreach x [list [expr {$x_right - 20}] $x_right [expr {$x_right + 20}]] {
    trunk $x $y1 $y4 [list [expr {$y1 + 1.15}] [expr {$y2 + 1.15}] [expr {$y3 - 1.15}] [expr {$y4 - 1.15}]]
}
set x_vout [expr {$x_right + 10}]
set x_vout2 [expr {$x_right - 10}]
foreach x [list $x_vout2 $x_vout] y [list $y5 $top] {
    trunk $x $y3 $y [list [expr {$y3 + 1.15}] [expr {$y4 + 1.15}] [expr {$y5 - 1.15}]]
}
foreach x [list [expr {$left - 2.5}] [expr {$x_right_end + 2.5}]] {
    trunk $x [lindex $rails 0] [lindex $rails end] [list [expr {$y1 - 1.15}] [expr {$y2 - 1.15}]]
    foreach y $rails {
        stack 1 4 $x $y
    }
}
foreach x [list [expr {$left - 4.0}] [expr {$x_right_end + 4.0}]] y [list $y5 [expr {$y5 + 1.15}]] {
    trunk $x $y $vdd_rail [list $y]
    stack 1 4 $x $vdd_rail
}


# logic row above the load with the trim inverters, steering, preset and half-step switches

lassign [sizes inverter] - w_invn l_inv - - w_invp
set y_pmos [expr {$vdd_rail + 1.2}]
set y_nmos [expr {$y_pmos + 2.35}]
set y_input [expr {$y_pmos + 1.0}]
set y_feed [expr {$y_pmos + 1.6}]
set y_tie [expr {$y_nmos + 0.9}]
set y_switch [expr {$y_tie + 1.4}]
set y_o1 [expr {$y_switch + 1.0}]
set y_d1 [expr {$y_switch + 1.6}]
set y_source [expr {$y_switch + 2.2}]
# the D1 and O1 trunks then pass between two slices
set x_logic [expr {$x_d1 - 10.8}]

# pmos in the well and nmos above it, gates joined by poly, drains by metal2 up to "reach"
proc inverter {name x reach} {
    global y_pmos y_nmos vdd_rail y_tie w_invn w_invp l_inv
    mos ${name}_p pmos $w_invp $l_inv 1 $x $y_pmos topc 0 botc 0 viasrc 0
    mos ${name}_n nmos $w_invn $l_inv 1 $x $y_nmos topc 0 botc 0 viasrc 0
    rect poly [expr {$x - $l_inv / 2.0}] [expr {$y_pmos + $w_invp / 2.0}] [expr {$x + $l_inv / 2.0}] [expr {$y_nmos - $w_invn / 2.0}]
    rect m2 [expr {$x - 0.355}] [expr {$y_pmos - 0.3}] [expr {$x - 0.155}] $reach
    rect m1 [expr {$x + 0.125}] $vdd_rail [expr {$x + 0.385}] $y_pmos
    rect m1 [expr {$x + 0.125}] $y_nmos [expr {$x + 0.385}] $y_tie
}

# nmos switch, its gate taken down to a poly contact and its drain and source up to the buses
proc pass_switch {name kind x drain source} {
    global y_switch
    lassign [fingers $kind] - w l
    mos $name nmos $w $l 1 $x $y_switch topc 0 botc 0 viasrc 0 viadrn 0
    set contact [expr {$y_switch - 0.85}]
    rect poly [expr {$x - $l / 2.0}] $contact [expr {$x + $l / 2.0}] [expr {$y_switch - $w / 2.0}]
    polycontact $x $contact
    foreach side {-1 1} y [list $drain $source] {
        set column [expr {$x + $side * 0.255}]
        rect m1 [expr {$column - 0.13}] $y_switch [expr {$column + 0.13}] $y
        via 1 $column $y
    }
}

# a slice for each trim bit: inverter 1 and XSB on the right, inverter 2 and XSA on the left
for {set k 0} {$k < 6} {incr k} {
    set x_second [expr {$x_logic + 4.0 * $k}]
    set x_first [expr {$x_second + 1.6}]
    inverter inverter2_$k $x_second [expr {$y_switch - 0.85}]
    inverter inverter1_$k $x_first [expr {$y_switch - 0.85}]
    polycontact $x_first $y_input
    rect m1 [expr {$x_first - 0.13}] [expr {$y_input - 0.13}] [expr {$x_first + 1.0}] [expr {$y_input + 0.13}]
    set pin(TRIM$k) [list m1 [expr {$x_first + 0.8}] $y_input]
    polycontact $x_second $y_feed
    via 1 [expr {$x_first - 0.255}] $y_feed
    rect m1 [expr {$x_second - 0.13}] [expr {$y_feed - 0.13}] [expr {$x_first - 0.255}] [expr {$y_feed + 0.13}]
    pass_switch XSA_$k XSA $x_second $y_d1 $y_source
    pass_switch XSB_$k XSB $x_first $y_o1 $y_source
    foreach x [list $x_second $x_first] {
        via 1 [expr {$x - 0.255}] [expr {$y_switch - 0.85}]
        rect m1 [expr {$x - 0.405}] [expr {$y_switch - 0.93}] [expr {$x + 0.13}] [expr {$y_switch - 0.77}]
    }
    rect m2 [expr {$x_second + 0.255}] [expr {$y_source - 0.15}] [expr {$x_first + 0.255}] [expr {$y_source + 0.15}]
    set riser($k) [expr {$x_first + 0.255}]
}

# preset inverter with XSH below it, then the preset gate MPP and MPN
set x_preset [expr {$x_logic + 24.0}]
set x_tgate [expr {$x_preset + 1.6}]
lassign [fingers MPP] - w_mpp l_mpp
inverter XIPR $x_preset [expr {$y_nmos + 0.2}]
polycontact $x_preset $y_input
rect m1 [expr {$x_preset - 0.13}] [expr {$y_input - 0.13}] [expr {$x_preset + 0.95}] [expr {$y_input + 0.13}]
via 1 [expr {$x_preset + 0.8}] $y_input
rect m2 [expr {$x_preset + 0.7}] $y_input [expr {$x_preset + 0.9}] [expr {$y_switch - 0.85}]
via 1 [expr {$x_preset + 0.8}] [expr {$y_switch - 0.85}]
rect m1 [expr {$x_preset + 0.65}] [expr {$y_switch - 0.93}] [expr {$x_tgate + 0.13}] [expr {$y_switch - 0.77}]
set pin(PRESET) [list m2 [expr {$x_preset + 0.8}] [expr {$y_input + 1.0}]]
mos MPP pmos $w_mpp $l_mpp 1 $x_tgate [expr {$y_pmos + 0.3}] topc 0 botc 0
rect poly [expr {$x_tgate - $l_mpp / 2.0}] [expr {$y_pmos + 0.3 + $w_mpp / 2.0}] [expr {$x_tgate + $l_mpp / 2.0}] $y_feed
polycontact $x_tgate $y_feed
via 1 [expr {$x_preset - 0.255}] $y_feed
rect m1 [expr {$x_preset - 0.255}] [expr {$y_feed - 0.13}] [expr {$x_tgate + 0.13}] [expr {$y_feed + 0.13}]
pass_switch XSH XSH $x_preset $y_o1 $y_source
rect m1 [expr {$x_preset - 0.9}] [expr {$y_switch - 0.93}] [expr {$x_preset + 0.13}] [expr {$y_switch - 0.77}]
set pin(CAL) [list m1 [expr {$x_preset - 0.7}] [expr {$y_switch - 0.85}]]
set riser(H) [expr {$x_preset + 0.255}]
foreach x [list $riser(H) [expr {$x_tgate + 0.255}]] {
    rect m2 [expr {$x - 0.21}] [expr {$y_source - 0.21}] [expr {$x + 0.21}] [expr {$y_source + 0.21}]
}
pass_switch MPN MPN $x_tgate $y_o1 $y_source
foreach side {-1 1} {
    set x [expr {$x_tgate + $side * 0.255}]
    rect m2 [expr {$x - 0.1}] [expr {$y_pmos + 0.3}] [expr {$x + 0.1}] $y_switch
    via 1 $x $y_switch
}

# power-down switches left of the first slice, XPO nearer to keep the O1 bus short
set x_xpo [expr {$x_logic - 2.0}]
set x_xpd [expr {$x_xpo - 1.6}]
foreach name {XPO XPD} x [list $x_xpo $x_xpd] drain [list $y_o1 $y_d1] {
    lassign [fingers $name] - w l
    mos $name pmos $w $l 1 $x $y_pmos topc 0 botc 0 viasrc 0
    rect poly [expr {$x - $l / 2.0}] [expr {$y_pmos + $w / 2.0}] [expr {$x + $l / 2.0}] $y_input
    polycontact $x $y_input
    rect m2 [expr {$x - 0.355}] [expr {$y_pmos - 0.3}] [expr {$x - 0.155}] $drain
    rect m1 [expr {$x + 0.125}] $vdd_rail [expr {$x + 0.385}] $y_pmos
}
rect m1 [expr {$x_xpd - 0.13}] [expr {$y_input - 0.13}] [expr {$x_xpo + 0.13}] [expr {$y_input + 0.13}]
set pin(PDB) [list m1 [expr {($x_xpd + $x_xpo) / 2.0}] $y_input]

# well, tie and buses of the logic row
rect nwell [expr {$left - 5.0}] [expr {$y5 - $half5 - 0.5}] [expr {$x_tgate + 2.0}] [expr {$y_pmos + 1.65}]
ptap [expr {$left - 4.5}] [expr {$x_tgate + 1.5}] $y_tie
stack 1 4 [expr {$left - 2.5}] $y_tie
rect m2 [expr {$x_xpo - 0.355}] [expr {$y_o1 - 0.15}] [expr {$x_tgate - 0.1}] [expr {$y_o1 + 0.15}]
rect m2 [expr {$x_xpd - 0.355}] [expr {$y_d1 - 0.15}] [expr {$x_logic + 20.5}] [expr {$y_d1 + 0.15}]
stack 2 4 $x_d1 $y_d1
stack 2 4 $x_o1 $y_o1
rect m4 [expr {$x_d1 - 0.5}] $top [expr {$x_d1 + 0.5}] $y_d1
rect m4 [expr {$x_o1 - 0.5}] $top [expr {$x_o1 + 0.5}] $y_o1
via 2 [expr {$x_tgate + 0.255}] $y_source
rect m3 [expr {$x_tgate + 0.1}] [expr {$y_source - 0.15}] [expr {$x_vout2 + 0.5}] [expr {$y_source + 0.15}]
trunk $x_vout2 $y5 $y_source [list $y_source]


# dac of paired units on a shared source, 64 active units inside a ring of dummies

lassign [fingers unit] - w_unit l_unit
set cell_width [width 2 $l_unit]
set groups {0 1 2 3 4 5 H}
# metal3 track of each group over a unit, counted from the unit's gate centre
set slot [dict create 5 -3 4 -2 3 -1 2 0 1 1 0 2 H 2]
set y_join [expr {$y_source + 0.8}]
set row_pitch 1.8
set rows [expr {[llength $dac_map] + 2}]
set y_row0 [expr {$y_join + 0.6 * ([llength $groups] - 1) + 1.9}]
# the group tracks are laid out against the steering risers, so the dac moves with the logic row
set dac_left [expr {$x_logic - 1.55}]
for {set j 0} {$j < 4} {incr j} {
    set cell_x($j) [expr {$dac_left + $cell_width / 2.0 + $j * ($cell_width + 0.6)}]
}
set dac_right [expr {$cell_x(3) + $cell_width / 2.0}]

for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$y_row0 + $r * $row_pitch}]
    ptap [expr {$left - 4.5}] [expr {$dac_right + 0.5}] [expr {$y - $row_pitch / 2.0}]
    stack 1 4 [expr {$left - 2.5}] [expr {$y - $row_pitch / 2.0}]
    for {set j 0} {$j < 4} {incr j} {
        set x $cell_x($j)
        set active [expr {$r > 0 && $r < $rows - 1 && $j > 0 && $j < 3}]
        mos unit_${r}_$j nmos $w_unit $l_unit 2 $x $y conn_gates 1 viagate 0 viasrc 0 viadrn [expr {$active ? 100 : 0}] botc 0
        rect m1 [expr {$x - 0.15}] [expr {$y - $row_pitch / 2.0}] [expr {$x + 0.15}] $y
        if {!$active} {
            # dummy with gate, source and both drains on the tie below
            rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.5}]
            foreach k {0 2} {
                set x_drain [column unit_${r}_$j $k]
                rect m1 [expr {$x_drain - 0.15}] [expr {$y - $row_pitch / 2.0}] [expr {$x_drain + 0.15}] $y
            }
            continue
        }
        stack 1 4 [expr {$x - 1.0}] [expr {$y + $w_unit / 2.0 + 0.22}]
        foreach k {0 2} unit [list [expr {2 * $j - 2}] [expr {2 * $j - 1}]] {
            set group [string index [lindex $dac_map [expr {$rows - 2 - $r}]] $unit]
            set x_drain [column unit_${r}_$j $k]
            set x_track [expr {[gate unit_${r}_$j [expr {$k / 2}]] + [dict get $slot $group]}]
            rect m2 [expr {min($x_drain, $x_track) - 0.1}] [expr {$y - 0.1}] [expr {max($x_drain, $x_track) + 0.1}] [expr {$y + 0.1}]
            via 2 $x_track $y
            lappend track($group) $x_track
            set reach($group,$x_track) $y
        }
    }
}
set y_top [expr {$y_row0 + ($rows - 0.5) * $row_pitch}]
ptap [expr {$left - 4.5}] [expr {$dac_right + 0.5}] $y_top
stack 1 4 [expr {$left - 2.5}] $y_top
rect m4 [expr {$left - 3.0}] [lindex $rails end] [expr {$left - 2.0}] [expr {$y_top + 0.3}]

# group tracks down to their join lines, risers up from the steering switches
foreach group $groups index [range 0 6] {
    set y [expr {$y_join + 0.6 * $index}]
    set xs [lsort -real -unique $track($group)]
    foreach x $xs {
        rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$reach($group,$x) + 0.15}]
        via 2 $x $y
    }
    set x $riser($group)
    via 2 $x $y_source
    rect m3 [expr {$x - 0.15}] $y_source [expr {$x + 0.15}] [expr {$y + 0.15}]
    set near [lindex $xs 0]
    foreach x_track $xs {
        if {abs($x_track - $x) < abs($near - $x)} {
            set near $x_track
        }
    }
    if {abs($near - $x) < 0.6} {
        # a track right above the riser: join the two on metal3, since two via2 would crowd
        rect m3 [expr {min($x, $near) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $near) + 0.15}] [expr {$y + 0.15}]
    } else {
        via 2 $x $y
    }
    rect m2 [expr {min($x, [lindex $xs 0]) - 0.2}] [expr {$y - 0.15}] [expr {max($x, [lindex $xs end]) + 0.2}] [expr {$y + 0.15}]
}

# unit gate line VBD
set y_vbd [expr {$y_top + 1.0}]
foreach j {1 2} {
    set x [expr {$cell_x($j) - 1.0}]
    rect m4 [expr {$x - 0.5}] [expr {$y_row0 + $row_pitch}] [expr {$x + 0.5}] [expr {$y_vbd + 0.5}]
}
rect m4 [expr {$cell_x(1) - 1.5}] [expr {$y_vbd - 0.5}] [expr {$cell_x(2) - 0.5}] [expr {$y_vbd + 0.5}]
set pin(VBD) [list m4 [expr {($cell_x(1) + $cell_x(2)) / 2.0 - 1.0}] $y_vbd]


# RZ and CC right of the dac, O1 from the M6 gate line below, VOUT from its trunk

lassign [sizes RZ] - w_rz l_rz
lassign [sizes CC] - w_cc l_cc
# RZ also clears the VOUT riser of the preset gate, to keep that line off the resistor
set x_rz [expr {max($dac_right + 4.0, $x_vout2 + 8.0)}]
set y_rz [expr {$vdd_rail + 1.6 + $l_rz / 2.0 + 0.6}]
# bar 0, since the kit's bar contacts break CntB.h1
place RZ rppd $x_rz $y_rz w $w_rz l $l_rz bar 0 guard 0
set y_o1_end [expr {$y_rz - $l_rz / 2.0 - 0.24}]
set y_z_end [expr {$y_rz + $l_rz / 2.0 + 0.24}]
via 2 $x_rz $y_o1_end
rect m3 [expr {$x_rz - 0.3}] [pad out top] [expr {$x_rz + 0.3}] $y_o1_end
stack 2 5 $x_rz $y_z_end
rect m5 [expr {$x_rz - 0.41}] [expr {$y_z_end - 0.41}] [expr {$x_rz + 0.41}] [expr {$y_z_end + 0.41}]
box values [um [expr {$x_rz - 0.31}]] [um [expr {$y_z_end - 0.31}]] [um [expr {$x_rz + 0.31}]] [um [expr {$y_z_end + 0.31}]]
units internal
sg13g2::via5_draw
units microns

# guard 0, since a guard ring makes it a cap_rfcmim
# top plate on Z, bottom plate (metal5) on VOUT
set side [expr {$w_cc + 1.2}]
set x_cc [expr {$x_rz + 3.0 + $side / 2.0}]
set y_cc [expr {$vdd_rail + 1.6 + $side / 2.0}]
place CC cap_cmim $x_cc $y_cc w $w_cc l $l_cc wmax $w_cc lmax $l_cc guard 0
rect m6 [expr {$x_rz - 1.0}] [expr {$y_z_end - 1.0}] [expr {$x_cc - $w_cc / 2.0 + 2.0}] [expr {$y_z_end + 1.0}]
trunk $x_vout $top [expr {$vdd_rail + 3.0}] {}
stack 4 5 $x_vout [expr {$vdd_rail + 2.6}]


# ports, in the order of the subcircuit

set pin(VDD) [list m4 [expr {$left - 4.0}] [expr {$y5 + 1.0}]]
set pin(VSS) [list m4 [expr {$left - 2.5}] $y1]
set pin(GP) [list m4 [expr {$x_left_end + 0.8}] [expr {($y3 + $y4) / 2.0}]]
set pin(GN) [list m4 [expr {$left - 1.0}] [expr {($y3 + $y4) / 2.0}]]
set pin(VOUT) [list m4 $x_vout $y5]
set pin(VBN) [list m4 $x_gap [expr {($y1 + $y2) / 2.0}]]
ports {VDD VSS GP GN VOUT VBN VBD CAL PRESET TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PDB}
finish
