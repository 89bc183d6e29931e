# the core at the origin, the five leaves in one row below it, and a channel between them with a
# metal4 track for each net and metal5 columns from the leaves' ports and into the core.
# the core is crossed only on metal5, which it leaves free outside RZ and CC
source layout/draw.tcl

# leaves from left to right, as placed or mirrored left to right; each side of the placed leaf
# lists {port net direction}, where up goes to the net's track and down to a pin on the bottom
# edge. the switches and the gain are mirrored, so that GN leaves next to its pin on the core and
# X is short
set leaves {
    XCALSW majortrim_calsw  mirrored {{GN GN up} {GP GP up}}
                                     {{X X none} {VCM VCM down} {CAL CALG up} {PD PD up} {PDB PDB up}}
    XGAIN  majortrim_gain   mirrored {{VOUT VOUT both} {X X none}}
                                     {{VIN VIN down}}
    XBIAS  majortrim_bias   placed   {{PD PD up} {PDB PDB up} {IBIAS IBIAS down}}
                                     {{VBN VBN up} {VBD VBD up}}
    XPDG   majortrim_pdgate placed   {{PD PD both} {CAL CAL down} {PRESET PRESET down}}
                                     {{PDB PDB up} {CALG CALG up} {PRESETG PRESETG up}}
    XDET   majortrim_detect placed   {{VOUT VOUT up} {CAL CALG up}}
                                     {{DET DET down}}
}

# where each net lands on the core, as the layer of the pin and its position
set core_pins {
    GN      {m4 -1.0 20.0}
    GP      {m4 49.04 15.0}
    VBN     {m4 52.24 5.0}
    VBD     {m4 45.05 60.0}
    PDB     {m1 0.95 38.63}
    CALG    {m1 27.05 41.43}
    PRESETG {m2 28.55 39.63}
    VOUT    {m4 109.37 16.0}
}
set tracks {GN GP VBN VBD PDB CALG PRESETG PD VOUT}

# TRIM2 and TRIM4 lie under the D1 and O1 trunks, so they step left on metal3 before rising
set trims {
    TRIM0 6.15  6.15
    TRIM1 10.15 10.15
    TRIM2 14.15 13.5
    TRIM3 18.15 18.15
    TRIM4 22.15 21.5
    TRIM5 26.15 26.15
}
set y_trim 38.63

# the core's supplies come down from its left trunks on metal5, across the channel's tracks
set x_core_vdd -4.0
set y_core_vdd 35.1
set x_core_vss -2.5
set y_core_vss -2.3

set pitch 1.2
set y_track0 -5.0
set y_vdd [expr {$y_track0 - [llength $tracks] - 0.5}]
set y_leaves [expr {$y_vdd - 1.3}]
set x_leaves 1.4


# each leaf's outline and port labels, in microns in its own frame

addpath build/layout
units microns
foreach {name cell orientation left right} $leaves {
    load $cell
    select top cell
    set outline($name) [box values]
    set file [open build/layout/$cell.mag]
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq "rlabel"} {
            lassign $line - layer x1 y1 x2 y2 - label
            # a label on a via stands for the metal above it
            regexp {^(?:metal|via)(\d)$} $layer - number
            set metal m[expr {$layer eq "metal$number" ? $number : $number + 1}]
            dict set labels($name) $label [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}] $metal]
        }
    }
    close $file
}

begin majortrim_top

proc instance {name cell x y {orientation placed}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    if {$orientation eq "mirrored"} {
        select cell $name
        sideways
        move to [um $x] [um $y]
    }
    select clear
}

# a port's position in the macro and its metal, from its label in the leaf's own frame
proc leafport {name label} {
    lassign [dict get $::labels($name) $label] x y metal
    lassign $::outline($name) x1 y1 x2 y2
    lassign $::edge($name) left
    if {$::mirror($name)} {
        set x [expr {$left + $x2 - $x}]
    } else {
        set x [expr {$left + $x - $x1}]
    }
    return [list $x [expr {$::base($name) + $y - $y1}] $metal]
}

# a metal5 column, refused where it would come within the metal5 space of another net's column
proc column {net x y1 y2 {half 0.2}} {
    set low [expr {min($y1, $y2) - 0.21}]
    set high [expr {max($y1, $y2) + 0.21}]
    foreach other $::columns {
        lassign $other other_net other_x other_low other_high other_half
        if {$other_net ne $net && abs($x - $other_x) < $half + $other_half + 0.21
                && $low < $other_high && $other_low < $high} {
            error "the $net column at x = $x meets the $other_net column at x = $other_x"
        }
    }
    lappend ::columns [list $net $x $low $high $half]
    rect m5 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}
set columns {}

proc track_y {net} {
    return [expr {$::y_track0 - [lsearch -exact $::tracks $net]}]
}

# an array of vias filling a box, for the supplies
proc vias {level x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    units internal
    sg13g2::via${level}_draw
    units microns
}

proc level {layer} {
    return [string index $layer end]
}

proc stub {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.3}] [expr {$y - 0.3}] [expr {max($x1, $x2) + 0.3}] [expr {$y + 0.3}]
}


# core with its own origin at the macro's

lassign {-5.0 -3.88 147.0 83.78} core_left core_bottom core_right core_top
instance XCORE majortrim_core $core_left $core_bottom


# leaves in one row, tops level, with a column pitch at each side for each port that leaves there

set x $x_leaves
set bottom $y_leaves
foreach {name cell orientation left right} $leaves {
    lassign $outline($name) x1 y1 x2 y2
    set x [expr {$x + $pitch * [llength $left]}]
    set y [expr {$y_leaves - ($y2 - $y1)}]
    instance $name $cell $x $y $orientation
    set mirror($name) [expr {$orientation eq "mirrored"}]
    set base($name) $y
    set edge($name) [list $x [expr {$x + $x2 - $x1}]]
    set bottom [expr {min($bottom, $y)}]
    set x [expr {$x + $x2 - $x1 + $pitch * [llength $right]}]
}
set macro_right [expr {max($core_right, $x + $pitch)}]
set y_vss [expr {$bottom - 1.3}]
set macro_bottom [expr {$y_vss - 1.0}]


# ports to their columns: a stub on the port's metal, then a stack to metal5

foreach {name cell orientation left right} $leaves {
    lassign $edge($name) x_left x_right
    foreach side {left right} exits [list $left $right] {
        set k 0
        foreach exit $exits {
            lassign $exit label net direction
            incr k
            lassign [leafport $name $label] x_port y_port layer
            if {$direction eq "none"} {
                set xs($name,$label) [list $x_port $y_port]
                continue
            }
            set x_column [expr {$side eq "left" ? $x_left - $pitch * $k + 0.4 : $x_right + $pitch * $k - 0.4}]
            stub $layer $x_port $x_column $y_port
            stack [level $layer] 5 $x_column $y_port
            if {$direction in {up both}} {
                column $net $x_column $y_port [track_y $net]
                via 4 $x_column [track_y $net]
                lappend taps($net) $x_column
            }
            if {$direction in {down both}} {
                column $net $x_column $y_port $macro_bottom
                set pin($net) [list m5 $x_column [expr {$macro_bottom + 0.3}]]
            }
        }
    }
}

# X from the gain to the calibration switches, jogging on metal4 in the gain's slot
lassign $xs(XGAIN,X) x_gain y_gain
lassign $xs(XCALSW,X) x_calsw y_calsw
set x_jog [expr {[lindex $edge(XGAIN) 0] - 2 * $pitch + 0.4}]
stub m3 $x_gain $x_jog $y_gain
stub m3 $x_jog $x_calsw $y_calsw
via 3 $x_jog $y_gain
via 3 $x_jog $y_calsw
rect m4 [expr {$x_jog - 0.2}] [expr {min($y_gain, $y_calsw)}] [expr {$x_jog + 0.2}] [expr {max($y_gain, $y_calsw)}]


# channel tracks, and columns up from them into the core

foreach net $tracks {
    set y [track_y $net]
    set xs_net $taps($net)
    if {[dict exists $core_pins $net]} {
        lassign [dict get $core_pins $net] layer x_pin y_pin
        lappend xs_net $x_pin
        via 4 $x_pin $y
        column $net $x_pin $y $y_pin
        if {$layer eq "m4"} {
            via 4 $x_pin $y_pin
        } else {
            stack [level $layer] 5 $x_pin $y_pin
        }
    }
    rect m4 [expr {[tcl::mathfunc::min {*}$xs_net] - 0.3}] [expr {$y - 0.25}] [expr {[tcl::mathfunc::max {*}$xs_net] + 0.3}] [expr {$y + 0.25}]
}


# trim inputs rise to the top edge

foreach {name x_pin x_column} $trims {
    stack 1 3 $x_pin $y_trim
    stub m3 $x_pin $x_column $y_trim
    stack 3 5 $x_column $y_trim
    column $name $x_column $y_trim $core_top
    set pin($name) [list m5 $x_column [expr {$core_top - 0.3}]]
}


# supplies: VDD strap above the leaves, VSS strap below them, both on metal3

rect m3 $core_left [expr {$y_vdd - 0.5}] $macro_right [expr {$y_vdd + 0.5}]
rect m3 $core_left [expr {$y_vss - 0.5}] $macro_right [expr {$y_vss + 0.5}]
foreach net {VDD VSS} x [list $x_core_vdd $x_core_vss] y_core [list $y_core_vdd $y_core_vss] y_strap [list $y_vdd $y_vss] {
    column $net $x [expr {$y_strap - 0.5}] [expr {$y_core + 0.5}] 0.5
    vias 4 [expr {$x - 0.4}] [expr {$y_core - 0.4}] [expr {$x + 0.4}] [expr {$y_core + 0.4}]
    foreach level {3 4} {
        rect m$level [expr {$x - 0.5}] [expr {$y_strap - 0.5}] [expr {$x + 0.5}] [expr {$y_strap + 0.5}]
    }
    foreach level {3 4} {
        vias $level [expr {$x - 0.4}] [expr {$y_strap - 0.4}] [expr {$x + 0.4}] [expr {$y_strap + 0.4}]
    }
}
foreach {name cell orientation left right} $leaves {
    foreach supply {VDD VSS} y_strap [list $y_vdd $y_vss] {
        if {[dict exists $labels($name) $supply]} {
            lassign [leafport $name $supply] x y
            rect m3 [expr {$x - 0.3}] [expr {min($y, $y_strap)}] [expr {$x + 0.3}] [expr {max($y, $y_strap)}]
        }
    }
}

set pin(VDD) [list m3 [expr {$core_left + 0.3}] $y_vdd]
set pin(VSS) [list m3 [expr {$core_left + 0.3}] $y_vss]

ports {VDD VSS IBIAS VCM VIN VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL PRESET DET PD}

# only the macro is written, since its leaves are make's own targets
select top cell
cellname filepath majortrim_top $out
writeall force majortrim_top
gds write $out/majortrim_top.gds
quit -noprompt
