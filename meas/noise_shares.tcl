source [file join [file dirname [file normalize [info script]]] record.tcl]
source [file join [file dirname [file normalize [info script]]] band.tcl]

# a binary rawfile of real vectors, as a dict of names, point count and values in point order
proc readRaw {path} {
    if {![file isfile $path]} {
        record::fail "no rawfile $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set start [string first "Binary:\n" $data]
    if {$start < 0} {
        record::fail "$path: no binary section (an ascii rawfile, or not a rawfile)"
    }
    set count ""
    set points ""
    set names {}
    set inside 0
    set lineNumber 0
    foreach line [split [string range $data 0 $start-2] \n] {
        incr lineNumber
        if {$inside} {
            if {![regexp {^\t(\d+)\t([^\t]+)\t} $line -> index name]} {
                record::fail "$path: line $lineNumber: not a variable: '$line'"
            }
            if {$index != [llength $names]} {
                record::fail "$path: line $lineNumber: variable $index out of order"
            }
            regexp {^v\((.*)\)$} $name -> name
            lappend names $name
        } elseif {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
            record::fail "$path: flags '$flags', where real vectors are expected"
        } elseif {[regexp {^No\. Variables:\s*(\S+)$} $line -> text]} {
            set count [record::number $text "$path: line $lineNumber"]
        } elseif {[regexp {^No\. Points:\s*(\S+)$} $line -> text]} {
            set points [record::number $text "$path: line $lineNumber"]
        } elseif {$line eq "Variables:"} {
            set inside 1
        }
    }
    if {$count eq "" || $points eq "" || [llength $names] != $count} {
        record::fail "$path: [llength $names] variables named, header says '$count' variables and '$points' points"
    }
    set body [string range $data [expr {$start + 8}] end]
    set expected [expr {8 * $count * $points}]
    if {[string length $body] != $expected} {
        record::fail "$path: [string length $body] bytes of values, $expected expected"
    }
    binary scan $body q* values
    return [dict create names $names points $points values $values]
}

# the values of variable index, one for each point
proc vector {raw index} {
    set count [llength [dict get $raw names]]
    set values [dict get $raw values]
    set vector {}
    for {set point 0} {$point < [dict get $raw points]} {incr point} {
        lappend vector [lindex $values [expr {$point * $count + $index}]]
    }
    return $vector
}

proc range {count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values $k
    }
    return $values
}

record::run noise_shares {
    set options [record::options $argv {from 1e3 to 1e9 rest core name share_%s_pct} {file groups}]
    set from [record::number [dict get $options from] --from]
    set to [record::number [dict get $options to] --to]
    set groups [dict get $options groups]
    foreach group $groups {
        if {[llength $group] != 2} {
            record::fail "a group is a name and a device pattern, got '$group'"
        }
    }

    set raw [readRaw [dict get $options file]]
    set names [dict get $raw names]
    if {[lindex $names 0] ne "frequency"} {
        record::fail "the first vector is '[lindex $names 0]', expected 'frequency'"
    }
    set frequencies [vector $raw 0]
    if {![record::covers $frequencies $from $to 1e-6]} {
        record::fail [format "the record spans %.6g Hz to %.6g Hz, not %.6g Hz to %.6g Hz" \
            [lindex $frequencies 0] [lindex $frequencies end] $from $to]
    }
    set from [record::clamp $frequencies $from]
    set to [record::clamp $frequencies $to]

    set total ""
    set devices [dict create]
    foreach name $names index [range [llength $names]] {
        if {$name eq "onoise_spectrum"} {
            set total $index
        } elseif {[string match onoise_* $name]} {
            dict lappend devices [string range $name 7 end] $index
        }
    }
    if {$total eq ""} {
        record::fail "no onoise_spectrum in the rawfile"
    }
    set power [bandPower $frequencies [vector $raw $total] $from $to]
    if {$power <= 0} {
        record::fail "the output noise power is not positive"
    }

    # a device's own total is the vector whose name no other vector extends by _source
    set powers [dict create]
    foreach group $groups {
        dict set powers [lindex $group 0] 0.0
    }
    dict set powers [dict get $options rest] 0.0
    set sum 0.0
    dict for {device indices} $devices {
        set source 0
        set tail $device
        while {[set cut [string last _ $tail]] > 0} {
            set tail [string range $tail 0 $cut-1]
            if {[dict exists $devices $tail]} {
                set source 1
                break
            }
        }
        if {$source} {
            continue
        }
        if {[llength $indices] != 1} {
            record::fail "device $device appears twice"
        }
        set part [bandPower $frequencies [vector $raw $indices] $from $to]
        set sum [expr {$sum + $part}]
        set owner [dict get $options rest]
        foreach group $groups {
            if {[string match [lindex $group 1] $device]} {
                set owner [lindex $group 0]
                break
            }
        }
        dict set powers $owner [expr {[dict get $powers $owner] + $part}]
    }

    if {abs($sum - $power) > 0.01 * $power} {
        record::fail [format "the devices add up to %.4g%% of the output noise power" [expr {100.0 * $sum / $power}]]
    }
    foreach group $groups {
        if {[dict get $powers [lindex $group 0]] == 0} {
            record::fail "no device matches [lindex $group 1]"
        }
    }
    dict for {group part} $powers {
        record::emit [format [dict get $options name] $group] [expr {100.0 * $part / $power}]
    }
}
