namespace eval record {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable largest 1.7976931348623157e308
    variable figures {}
}

proc record::fail {message} {
    return -code error -errorcode {MEAS INPUT} $message
}

# command line

proc record::options {arguments defaults required} {
    set options $defaults
    foreach key $required {
        dict set options $key ""
    }
    if {[llength $arguments] % 2} {
        fail "options come in pairs (--name value): $arguments"
    }
    foreach {flag value} $arguments {
        if {![string match --* $flag] || ![dict exists $options [string range $flag 2 end]]} {
            fail "unknown option $flag (known: --[join [dict keys $options] {, --}])"
        }
        dict set options [string range $flag 2 end] $value
    }
    foreach key $required {
        if {[dict get $options $key] eq ""} {
            fail "--$key is required"
        }
    }
    return $options
}

proc record::number {text what} {
    variable number
    variable largest
    if {![regexp $number $text]} {
        fail "$what: '$text' is not a number"
    }
    # scan rather than expr, so a leading zero is never read as octal
    set value [scan $text %g]
    if {abs($value) > $largest} {
        fail "$what: '$text' is out of range"
    }
    return $value
}

# figures are held until the whole measurement has passed
proc record::emit {name value {form %.6g}} {
    variable figures
    lappend figures [format "%s = $form" $name $value]
}

proc record::run {program body} {
    variable figures
    if {[catch {uplevel #0 $body} message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "MEAS"} {
            puts stderr "$program: $message"
        } else {
            puts stderr "$program: internal error: [dict get $options -errorinfo]"
        }
        exit 1
    }
    foreach line $figures {
        puts $line
    }
    exit 0
}

# reading

proc record::load {path scale} {
    variable number
    variable largest

    if {![file isfile $path]} {
        fail "no record $path"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot open $path: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] == 0} {
        fail "$path: empty, or no header on the first line"
    }
    if {[lindex $header 0] ne $scale} {
        if {[regexp $number [lindex $header 0]]} {
            fail "$path: the first line holds numbers, not vector names (wr_vecnames not set?)"
        }
        fail "$path: first column is '[lindex $header 0]', expected '$scale'"
    }
    if {[llength [lsort -unique $header]] != [llength $header]} {
        fail "$path: a column name appears twice in the header"
    }
    set width [llength $header]

    set columns [lrepeat $width {}]
    set count 0
    set previous -Inf
    set gap 0
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            set gap $lineNumber
            continue
        }
        if {$gap} {
            fail "$path: line $lineNumber: data after the blank line $gap (several sweeps in one record?)"
        }
        if {[llength $fields] != $width} {
            # complex vectors are written as two columns under one name
            fail "$path: line $lineNumber: [llength $fields] fields, the header names $width"
        }
        set values {}
        foreach field $fields {
            if {![regexp $number $field]} {
                fail "$path: line $lineNumber: '$field' is not a number"
            }
            set value [scan $field %g]
            if {abs($value) > $largest} {
                fail "$path: line $lineNumber: '$field' is out of range"
            }
            lappend values $value
        }
        set abscissa [lindex $values 0]
        if {$abscissa <= $previous} {
            fail "$path: line $lineNumber: $scale $abscissa does not increase"
        }
        set previous $abscissa
        set index 0
        foreach value $values {
            lset columns $index end+1 $value
            incr index
        }
        incr count
    }
    if {$count < 2} {
        fail "$path: $count data rows, at least 2 are needed"
    }

    set record [dict create path $path names $header rows $count]
    foreach name $header data $columns {
        dict set record column $name $data
    }
    return $record
}

proc record::column {record name} {
    if {![dict exists $record column $name]} {
        fail "[dict get $record path]: no column '$name' (columns: [dict get $record names])"
    }
    return [dict get $record column $name]
}

# waveform arithmetic

proc record::difference {first second} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

proc record::scaled {values factor} {
    set result {}
    foreach value $values {
        lappend result [expr {$factor * $value}]
    }
    return $result
}

# a tiny slack absorbs the ten printed digits of the simulator
proc record::covers {xs from to {relative 1e-9}} {
    set slack [expr {$relative * max(abs($from), abs($to), $to - $from)}]
    return [expr {[lindex $xs 0] <= $from + $slack && [lindex $xs end] >= $to - $slack}]
}

proc record::clamp {xs x} {
    return [expr {min(max($x, [lindex $xs 0]), [lindex $xs end])}]
}

# index i with xs(i) <= x < xs(i+1), limited to the last interval
proc record::locate {xs x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc record::at {xs ys x} {
    set x [clamp $xs $x]
    set i [locate $xs $x]
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys $i+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# samples inside [from, to] with both ends interpolated
proc record::slice {xs ys from to} {
    set from [clamp $xs $from]
    set to [clamp $xs $to]
    set times [list $from]
    set values [list [at $xs $ys $from]]
    for {set i [expr {[locate $xs $from] + 1}]} {$i < [llength $xs]} {incr i} {
        set x [lindex $xs $i]
        if {$x >= $to} {
            break
        }
        if {$x > $from} {
            lappend times $x
            lappend values [lindex $ys $i]
        }
    }
    lappend times $to
    lappend values [at $xs $ys $to]
    return [list $times $values]
}

# time-weighted mean, because the simulator's step is not uniform
proc record::mean {xs ys from to} {
    lassign [slice $xs $ys $from $to] times values
    set area 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set area [expr {$area + 0.5 * ([lindex $values $i-1] + [lindex $values $i])
                        * ([lindex $times $i] - [lindex $times $i-1])}]
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$span <= 0} {
        fail "empty window \[$from, $to\]"
    }
    return [expr {$area / $span}]
}

proc record::extent {xs ys from to} {
    lassign [slice $xs $ys $from $to] times values
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# first upward crossing of level at or after from, or empty
proc record::rising {xs ys level from} {
    if {$from >= [lindex $xs end]} {
        return ""
    }
    set start [expr {max($from, [lindex $xs 0])}]
    set x0 $start
    set y0 [at $xs $ys $start]
    for {set i [expr {[locate $xs $start] + 1}]} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        set y1 [lindex $ys $i]
        if {$x1 <= $start} {
            continue
        }
        if {$y0 < $level && $y1 >= $level} {
            return [expr {$x0 + ($x1 - $x0) * ($level - $y0) / ($y1 - $y0)}]
        }
        set x0 $x1
        set y0 $y1
    }
    return ""
}

# end of the last stay outside centre +/- half, interpolated to the band edge;
# empty when the waveform never leaves the band
proc record::lastExit {times values centre half} {
    for {set i [expr {[llength $times] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $values $i] - $centre) > $half} {
            break
        }
    }
    if {$i < 0} {
        return ""
    }
    if {$i == [llength $times] - 1} {
        return Inf
    }
    set y0 [lindex $values $i]
    set y1 [lindex $values $i+1]
    set edge [expr {$y0 > $centre ? $centre + $half : $centre - $half}]
    set x0 [lindex $times $i]
    set x1 [lindex $times $i+1]
    return [expr {$x0 + ($x1 - $x0) * ($edge - $y0) / ($y1 - $y0)}]
}
