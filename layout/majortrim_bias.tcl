# sizes from circuits/majortrim_bias.sp as total width and length in um and fingers
array set size {
    XSW   {pmos 10 0.5  2}
    XMBC  {nmos 10 0.5  2}
    XMB   {nmos 10 2    2}
    XMRC  {nmos 10 0.5  2}
    XMR   {nmos 10 2    2}
    XMP1  {pmos 16 2    2}
    XMP2  {pmos 64 2    8}
    XML   {nmos 40 2    8}
    XSI   {nmos 1  0.13 1}
    XSP   {pmos 1  0.13 1}
    XSN   {nmos 2  0.13 1}
    XSD   {nmos 1  0.13 1}
    XRBD  {rppd 0.5 40}
    XCBN  {cap_cmim 20 20}
    XCBD  {cap_cmim 10 10}
}

source layout/draw.tcl
begin majortrim_bias

foreach {one other} {XMB XMR XMBC XMRC} {
    if {$size($one) ne $size($other)} {
        error "$one and $other are drawn as a matched pair, so they must have the same size"
    }
}
if {[lindex [fingers XMP1] 1] != [lindex [fingers XMP2] 1] || [lindex $size(XMP1) 2] != [lindex $size(XMP2) 2]} {
    error "XMP1 and XMP2 share one row of fingers, so they must have the same finger"
}
if {[lindex $size(XMP1) 3] != 2 || [lindex $size(XMP2) 3] % 4 != 0} {
    error "XMP1 is drawn as the two fingers on the middle drain of XMP2"
}
foreach name {XSI XSP XSN XSD} {
    if {[lindex $size($name) 3] != 1} {
        error "$name is drawn as one finger"
    }
}

lassign [fingers XMB] - w_ref l_ref nf_ref
lassign [fingers XMBC] - w_casc l_casc nf_casc
lassign [fingers XMP2] - w_mir l_mir nf_two
lassign [fingers XSW] - w_sw l_sw nf_sw
lassign [fingers XML] - w_line l_line nf_line
lassign [sizes XRBD] - w_rbd l_rbd
lassign [sizes XCBN] - w_cbn l_cbn
lassign [sizes XCBD] - w_cbd l_cbd
set nf_mirror [expr {$nf_two + 2}]
set nf_pair [expr {2 * $nf_ref}]

# heights: VSS strap, the two nmos rows, the gate lines between the rows and the well, pmos row, VDD strap

set strap 1.0
set y_rbd [expr {$strap + 0.55 + $l_rbd / 2.0 + 0.24}]
set top [expr {$y_rbd + $l_rbd / 2.0 + 0.24 + 0.76 + $strap}]
set y_vss [expr {$strap / 2.0}]
set y_vdd [expr {$top - $strap / 2.0}]
set y1 [expr {$strap + 0.7 + $w_ref / 2.0}]
set y2 [expr {$y1 + $w_ref / 2.0 + 1.8 + $w_casc / 2.0}]
set y_pd [expr {$y2 + $w_casc / 2.0 + 4.3}]
set y_pdb [expr {$y_pd + 2.0}]
set y3 [expr {$top - $strap - 0.8 - $w_mir / 2.0}]
set y_gate [expr {$y3 - $w_mir / 2.0 - 0.22}]
set y_sw [expr {$y_gate + $w_sw / 2.0 + 0.22}]
set well_bottom [expr {$y_gate - 0.7}]

# columns: left part with the mirror above the reference pairs, rppd, right part with XML and the capacitors

set x_sw 2.5
set x_mirror [expr {5.5 + [width $nf_mirror $l_mir] / 2.0}]
set x_sp [expr {$x_mirror + [width $nf_mirror $l_mir] / 2.0 + 1.4}]
set well_right [expr {$x_sp + 0.9}]
set x_rbd [expr {$well_right + 1.6}]
set x_vbn [expr {$x_rbd + 1.8}]
set x_line [expr {$x_vbn + 1.0 + [width $nf_line $l_line] / 2.0}]
set x_sn [expr {$x_line + [width $nf_line $l_line] / 2.0 + 1.35}]
set right [expr {$x_sn + 1.7}]
set x_pair [expr {$x_mirror + 5.0}]
set x_si [expr {$x_pair - [width $nf_pair $l_ref] / 2.0 - 2.1}]


# one-finger switch, its gate taken out by poly to a contact on the side given and stacked to metal4
proc power_switch {name x y side} {
    lassign [fingers $name] type w l
    mos $name $type $w $l 1 $x $y topc 0 botc 0
    set contact [expr {$y + $side * ($w / 2.0 + 0.35)}]
    rect poly [expr {$x - $l / 2.0}] [expr {$y + $side * $w / 2.0}] [expr {$x + $l / 2.0}] $contact
    polycontact $x $contact
    rect m1 [expr {$x - 0.21}] [expr {$contact - 0.13}] [expr {$x + 0.21}] [expr {$contact + 0.13}]
    stack 1 4 $x $contact
    return $contact
}

# a drain taken up from its metal2 column on metal3, first stepping aside from the gate contact's pad
proc jog {x y x_side y_end} {
    via 2 $x $y
    rect m3 [expr {min($x, $x_side) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $x_side) + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {$x_side - 0.15}] [expr {min($y, $y_end) - 0.15}] [expr {$x_side + 0.15}] [expr {max($y, $y_end) + 0.15}]
}

# metal2 on a gate contact's via, drawn away from the device to meet the metal2 area rule
proc gatepads {name side fingers} {
    set y [pad $name $side]
    set far [expr {$y + ($side eq "top" ? 0.37 : -0.37)}]
    foreach k $fingers {
        set x [gate $name $k]
        rect m2 [expr {$x - 0.14}] [expr {min($y - 0.155, $far)}] [expr {$x + 0.14}] [expr {max($y + 0.155, $far)}]
    }
}

proc to_strap {x from to} {
    rect m1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $to
}


# pmos row in one well: XSW, the mirror and XSP

mos XSW pmos $w_sw $l_sw $nf_sw $x_sw $y_sw topc 0
bus XSW {0 2} 0.4 1.4 0 [expr {[column XSW 2] + 0.5}]
set pin(IBIAS) [list m3 0.4 [expr {$y_sw + 0.9}]]
set x_i [expr {$x_sw + 2.0}]
bus XSW {1} -1.4 -0.4 [expr {$x_sw - 0.5}] [expr {$x_i + 0.5}]
gatebar XSW bottom {0 1} [expr {[column XSW 0] - 0.2}] [expr {[column XSW 2] + 0.2}]
gatepads XSW bottom {0 1}

# XMP1 takes the two fingers on the middle drain column, so XMP2 lies on both sides of it
mos mirror pmos $w_mir $l_mir $nf_mirror $x_mirror $y3 topc 0
set middle [expr {$nf_mirror / 2}]
set line_drains [lsearch -all -inline -not -exact [range 1 $nf_mirror 2] $middle]
bus mirror $line_drains 1.0 2.0 [expr {[column mirror 1] - 0.5}] [expr {$x_vbn + 0.5}]
bus mirror [list $middle] -2.0 -1.0 [expr {[column mirror $middle] - 0.5}] [expr {[column mirror $middle] + 0.5}]
rect m3 [expr {[column mirror $middle] - 0.3}] $y_gate [expr {[column mirror $middle] + 0.3}] [expr {$y3 - 1.5}]
gatebar mirror bottom [range 0 [expr {$nf_mirror - 1}]] [column mirror 0] [expr {$x_sp - 0.85}]
foreach k [range 0 $nf_mirror 2] {
    to_strap [column mirror $k] $y3 [expr {$top - $strap}]
}

set y_sp [expr {$y_gate + 2.72}]
set contact_sp [power_switch XSP $x_sp $y_sp -1]
jog [column XSP 0] $y_sp [expr {$x_sp - 1.0}] $y_gate
to_strap [column XSP 1] $y_sp [expr {$top - $strap}]

rect nwell 0.3 $well_bottom $well_right $top
ntap 0.8 [expr {$well_right - 0.5}] $y_vdd


# reference pair XMBC over XMB and copy XMRC over XMR, XMB and XMR on one diffusion

mos pair nmos $w_ref $l_ref $nf_pair $x_pair $y1 botc 0
set x_ref [column pair 1]
set x_copy [column pair 3]
foreach k {0 2 4} {
    to_strap [column pair $k] $strap $y1
}
gatebar pair top [range 0 [expr {$nf_pair - 1}]] [expr {[column pair 0] + 0.3}] [expr {$x_rbd + 0.15}]
mos XMBC nmos $w_casc $l_casc $nf_casc $x_ref $y2 botc 0
mos XMRC nmos $w_casc $l_casc $nf_casc $x_copy $y2 botc 0
gatebar XMBC top {0 1} [expr {$x_i - 0.5}] [expr {[gate XMRC 1] + 0.3}]
via 2 [gate XMRC 0] [pad XMRC top]
via 2 [gate XMRC 1] [pad XMRC top]
gatepads XMBC top {0 1}
gatepads XMRC top {0 1}

# N from XMB's drain to its gates and XMBC's sources, I from XMBC's drain to the gates above
via 2 $x_ref [expr {$y1 + 0.9}]
rect m3 [expr {$x_ref - 0.3}] [expr {$y1 + 0.4}] [expr {$x_ref + 0.3}] [expr {$y2 - 0.4}]
bus XMBC {0 2} -1.4 -0.4 [expr {[column XMBC 0] - 0.3}] [expr {[column XMBC 2] + 0.3}]
bus XMBC {1} 0.4 1.4 [expr {$x_ref - 0.3}] [expr {$x_ref + 0.3}]
rect m3 [expr {$x_ref - 0.3}] [expr {$y2 + 0.4}] [expr {$x_ref + 0.3}] [pad XMBC top]

# R from XMR's drain up to XMRC's sources, P from XMRC's drain up to the mirror's gate line
bus pair {3} 0.4 1.4 [expr {$x_copy - 0.5}] [expr {$x_copy + 0.5}]
bus XMRC {0 2} -1.4 -0.4 [expr {[column XMRC 0] - 0.3}] [expr {[column XMRC 2] + 0.3}]
trunk $x_copy [expr {$y1 + 0.9}] [expr {$y2 - 0.9}] [list [expr {$y1 + 0.9}] [expr {$y2 - 0.9}]]
bus XMRC {1} 0.4 1.4 [expr {$x_copy - 0.5}] [expr {$x_copy + 0.5}]
trunk $x_copy [expr {$y2 + 0.9}] $y_gate [list [expr {$y2 + 0.9}] $y_gate]

# I down from XSW, XSI beside the pairs
trunk $x_i [pad XMBC top] [expr {$y_sw - 0.9}] [list [pad XMBC top] [expr {$y_sw - 0.9}]]
set contact_si [power_switch XSI $x_si $y2 1]
jog [column XSI 0] $y2 [expr {$x_si - 1.0}] [pad XMBC top]
to_strap [column XSI 1] $strap $y2


# XRBD between the parts, N at its foot and VBD at its head

place XRBD rppd $x_rbd $y_rbd w $w_rbd l $l_rbd bar 0 guard 0
set y_foot [expr {$y_rbd - $l_rbd / 2.0 - 0.24}]
set y_vbd [expr {$y_rbd + $l_rbd / 2.0 + 0.24}]
via 2 $x_rbd $y_foot
rect m2 [expr {$x_rbd - 0.3}] [expr {$y_foot - 0.25}] [expr {$x_rbd + 0.3}] [expr {$y_foot + 0.25}]
rect m3 [expr {$x_rbd - 0.15}] $y_foot [expr {$x_rbd + 0.15}] [pad pair top]
via 2 $x_rbd $y_vbd
rect m2 [expr {$x_rbd - 0.3}] [expr {$y_vbd - 0.25}] [expr {$x_rbd + 0.3}] [expr {$y_vbd + 0.25}]
rect m3 [expr {$x_rbd - 0.15}] [expr {$y_vbd - 0.15}] $right [expr {$y_vbd + 0.15}]


# line diode XML with XSN, XCBN above them and VBN's port between

mos XML nmos $w_line $l_line $nf_line $x_line $y1 botc 0
foreach k [range 0 $nf_line 2] {
    to_strap [column XML $k] $strap $y1
}
set first [column XML 1]
set last [column XML [expr {$nf_line - 1}]]
bus XML [range 1 $nf_line 2] 0.4 1.4 [expr {$first - 0.5}] [expr {$last + 0.5}]
gatebar XML top [range 0 [expr {$nf_line - 1}]] [expr {$x_vbn - 0.5}] $right
set y_line [pad XML top]
foreach x [list $first $last] {
    rect m3 [expr {$x - 0.3}] [expr {$y1 + 0.9}] [expr {$x + 0.3}] $y_line
}
trunk $x_vbn $y_line [expr {$y3 + 1.5}] [list $y_line [expr {$y3 + 1.5}]]

set contact_sn [power_switch XSN $x_sn $y1 1]
jog [column XSN 0] $y1 [expr {$x_sn - 0.9}] $y_line
to_strap [column XSN 1] $strap $y1

rect m3 [expr {$right - 0.8}] [expr {$y_line - 0.4}] $right [expr {$y_line + 0.4}]
via 3 [expr {$right - 0.4}] $y_line
rect m4 [expr {$right - 0.8}] [expr {$y_line - 0.4}] $right [expr {$y_line + 0.4}]
set pin(VBN) [list m4 [expr {$right - 0.12}] $y_line]

# guard 0, since a guard ring makes it a cap_rfcmim
# top plates on VBN and VBD, bottom plates (metal5) on VSS
proc plate {name x y w l} {
    place $name cap_cmim $x $y w $w l $l wmax $w lmax $l guard 0
}

# metal3 to a metal5 island outside the plate, then topmetal1 onto the top plate
proc top_plate {x y x1 y1 x2 y2} {
    stack 3 5 $x $y
    rect m5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    box values [um [expr {$x - 0.31}]] [um [expr {$y - 0.31}]] [um [expr {$x + 0.31}]] [um [expr {$y + 0.31}]]
    units internal
    sg13g2::via5_draw
    units microns
    rect m6 $x1 $y1 $x2 $y2
}

set side_cbn [expr {$w_cbn + 1.2}]
set y_cbn [expr {$y_line + 2.1 + $side_cbn / 2.0}]
plate XCBN $x_line $y_cbn $w_cbn $l_cbn
set x_island [expr {$x_vbn + 4.7}]
set y_island [expr {$y_line + 1.0}]
rect m3 [expr {$x_island - 0.15}] $y_line [expr {$x_island + 0.15}] $y_island
top_plate $x_island $y_island [expr {$x_island - 1.0}] [expr {$y_line - 0.02}] [expr {$x_island + 1.0}] [expr {$y_cbn - $side_cbn / 2.0 + 2.0}]


# XCBD beside the head of XRBD, XSD and its tie beside both, VBD's port above XCBD's corner

set side_cbd [expr {$w_cbd + 1.2}]
set x_cbd [expr {$right - 1.5 - $side_cbd / 2.0}]
set y_cbd [expr {$y_cbn + $side_cbn / 2.0 + 0.7 + $side_cbd / 2.0}]
plate XCBD $x_cbd $y_cbd $w_cbd $l_cbd
set x_island [expr {$x_cbd - $side_cbd / 2.0 - 1.5}]
top_plate $x_island $y_vbd [expr {$x_island - 1.0}] [expr {$y_vbd - 1.74}] [expr {$x_cbd - $side_cbd / 2.0 + 2.6}] [expr {$y_vbd + 0.96}]

rect m3 [expr {$right - 0.8}] [expr {$y_vbd - 0.4}] $right [expr {$y_vbd + 0.4}]
via 3 [expr {$right - 0.4}] $y_vbd
rect m4 [expr {$right - 0.8}] [expr {$y_vbd - 0.4}] $right [expr {$y_vbd + 0.4}]
set pin(VBD) [list m4 [expr {$right - 0.12}] $y_vbd]

set x_sd [expr {$x_vbn + 5.2}]
set y_sd [expr {$y_vbd - 3.0}]
set contact_sd [power_switch XSD $x_sd $y_sd -1]
via 2 [column XSD 0] $y_sd
rect m3 [expr {[column XSD 0] - 0.15}] $y_sd [expr {[column XSD 0] + 0.15}] $y_vbd
set x_tie [expr {$x_sd + 2.7}]
rect m1 [column XSD 1] [expr {$y_sd - 0.13}] [expr {$x_tie - 1.0}] [expr {$y_sd + 0.13}]
ptap [expr {$x_tie - 1.6}] [expr {$x_tie + 0.4}] $y_sd
stack 1 4 $x_tie $y_sd


# VSS to both bottom plates and XSD's tie

set x_vss [expr {$x_cbd + 0.4}]
trunk $x_vss $y_vss $y_sd [list $y_vss]
rect m4 [expr {$x_tie - 0.2}] [expr {$y_sd - 0.5}] [expr {$x_vss + 0.5}] [expr {$y_sd + 0.5}]
foreach y [list $y_cbn $y_cbd] {
    via 4 $x_vss $y
}


# PD and PDB lines between the nmos rows and the well, stubs to each switch's gate

rect m3 0 [expr {$y_pd - 0.3}] [expr {$x_sn + 0.5}] [expr {$y_pd + 0.3}]
rect m3 0 [expr {$y_pd - 0.4}] 0.8 [expr {$y_pd + 0.4}]
set pin(PD) [list m3 0.4 $y_pd]
trunk $x_sw $y_pd $y_gate [list $y_pd $y_gate]
foreach x [list $x_si $x_sd $x_sn] contact [list $contact_si $contact_sd $contact_sn] {
    trunk $x [expr {min($contact, $y_pd)}] [expr {max($contact, $y_pd)}] [list $y_pd]
}

rect m3 0 [expr {$y_pdb - 0.3}] [expr {$x_sp + 0.5}] [expr {$y_pdb + 0.3}]
rect m3 0 [expr {$y_pdb - 0.4}] 0.8 [expr {$y_pdb + 0.4}]
set pin(PDB) [list m3 0.4 $y_pdb]
trunk $x_sp $y_pdb $contact_sp [list $y_pdb]


# straps across the full width, substrate tie under VSS and well tie under VDD

foreach y [list $y_vss $y_vdd] {
    foreach layer {m1 m2 m3} {
        rect $layer 0 [expr {$y - $strap / 2.0}] $right [expr {$y + $strap / 2.0}]
    }
    for {set x 0.6} {$x < $right - 0.5} {set x [expr {$x + 1.0}]} {
        stack 1 3 $x $y
    }
}
ptap 0.5 [expr {$right - 0.5}] $y_vss


# the mirror's gate line keeps its name in the extraction, for the benches that read its vsg
box values [um $x_copy] [um [expr {($y2 + 0.9 + $y_gate) / 2.0}]] [um $x_copy] [um [expr {($y2 + 0.9 + $y_gate) / 2.0}]]
label P c m4

# ports, in the order of the subcircuit

set pin(VDD) [list m3 0.2 $y_vdd]
set pin(VSS) [list m3 0.2 $y_vss]
ports {IBIAS VBN VBD PD PDB VDD VSS}
finish
