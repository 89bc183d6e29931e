# drawing procedures shared by the block scripts, which run in magic from the project's root

proc begin {cell} {
    set ::out build/layout
    set ::cell $cell
    file mkdir $::out
    addpath $::out
    units microns
    drc off
    load $cell
}

proc um {value} {
    return [expr {round($value * 200) / 200.0}]um
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {level x y} {
    box values [um [expr {$x - 0.11}]] [um [expr {$y - 0.11}]] [um [expr {$x + 0.11}]] [um [expr {$y + 0.11}]]
    # the kit's via procedures read the box in internal units
    units internal
    sg13g2::via${level}_draw
    units microns
}

# via stack from metal "from" to metal "to", with pads of the least area between
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from} {
            rect m$level [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
        }
    }
}

# vertical metal4 with a via3 onto each bus it crosses at the heights in taps
proc trunk {x y1 y2 taps {width 1.0}} {
    foreach y $taps {
        set y1 [expr {min($y1, $y - 0.3)}]
        set y2 [expr {max($y2, $y + 0.3)}]
    }
    rect m4 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
    foreach y $taps {
        via 3 $x $y
    }
}

proc ptap {x1 x2 y} {
    box values [um $x1] [um [expr {$y - 0.08}]] [um $x2] [um [expr {$y + 0.08}]]
    sg13g2::subconn_draw
}

proc ntap {x1 x2 y} {
    box values [um $x1] [um [expr {$y - 0.08}]] [um $x2] [um [expr {$y + 0.08}]]
    paint nsc
    box grow c 0.07um
    paint nsd
    box grow c -0.07um
    box grow e 0.05um
    box grow w 0.05um
    paint m1
}

proc polycontact {x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    sg13g2::draw_contact 0.16 0.16 0.07 0.05 0.16 poly pc m1 horz
}

# the kit's transistor with its diffusion centred on (x, y)
proc mos {name type w l nf x y args} {
    set options [dict merge {topc 1 botc 1} $args]
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf {*}$options
    select cell $name
    lassign [box values] x1 y1 x2 y2
    # the cell reaches the poly ends, or a pmos's well where that lies further out
    set below [expr {$w / 2.0 + max([dict get $options botc] ? 0.37 : 0.18, $type eq "pmos" ? 0.31 : 0)}]
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - $below}]]
    select clear
    set ::device($name) [dict create x $x y $y w $w l $l nf $nf pitch [expr {$l + 0.38}]]
}

# any other generator, centred on (x, y)
proc place {name device x y args} {
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

proc width {nf l} {
    return [expr {$nf * ($l + 0.38) + 0.3}]
}

# centre of diffusion column k, counted from the left
proc column {name k} {
    dict with ::device($name) {}
    return [expr {$x + ($k - $nf / 2.0) * $pitch}]
}

proc gate {name k} {
    return [expr {[column $name $k] + [dict get $::device($name) pitch] / 2.0}]
}

# height of the gate contacts above or below the diffusion
proc pad {name side} {
    dict with ::device($name) {}
    return [expr {$y + ($side eq "top" ? 1 : -1) * ($w / 2.0 + 0.22)}]
}

# metal3 bus from x1 to x2 across a row, with a via2 on each column given
proc bus {name columns low high x1 x2} {
    set y [dict get $::device($name) y]
    rect m3 $x1 [expr {$y + $low}] $x2 [expr {$y + $high}]
    foreach k $columns {
        via 2 [column $name $k] [expr {$y + ($low + $high) / 2.0}]
    }
}

proc gatebar {name side fingers x1 x2} {
    set y [pad $name $side]
    rect m3 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    foreach k $fingers {
        via 2 [gate $name $k] $y
    }
}

proc range {from to {step 1}} {
    set values {}
    for {set k $from} {$k <= $to} {incr k $step} {
        lappend values $k
    }
    return $values
}

# a table entry as type, width of one finger, length and fingers
proc fingers {name} {
    lassign $::size($name) type total l nf
    return [list $type [expr {double($total) / $nf}] [expr {double($l)}] $nf]
}

proc sizes {name} {
    return [lmap value $::size($name) {expr {[string is double -strict $value] ? double($value) : $value}}]
}


# labels on the points in pin, made ports in the order given
proc ports {names} {
    set number 0
    foreach name $names {
        lassign $::pin($name) layer x y
        box values [um $x] [um $y] [um $x] [um $y]
        label $name c $layer
        port make [incr number]
    }
}

# the cell and its generator cells into build/layout
proc finish {} {
    select top cell
    set cells [lsearch -all -inline -not [cellname list allcells] (UNNAMED)]
    foreach cell $cells {
        cellname filepath $cell $::out
    }
    writeall force {*}$cells
    gds write $::out/$::cell.gds
    quit -noprompt
}
