source [file join [file dirname [file normalize [info script]]] record.tcl]

proc lines {path} {
    if {![file isfile $path]} {
        record::fail "no report $path"
    }
    if {[catch {open $path r} channel]} {
        record::fail "cannot open $path: $channel"
    }
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# records that start at the margin with their details indented below, as the detailed router's
# drc report and the antenna checker's report are written; an empty report holds no record
proc records {path start} {
    set count 0
    set lineNumber 0
    foreach line [lines $path] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string match "$start*" $line]} {
            incr count
        } elseif {![regexp {^\s} $line] || $count == 0} {
            record::fail "$path: line $lineNumber: unexpected '$line'"
        }
    }
    return $count
}

# worst slack of each corner and delay, from the slack tables of flow/corner_slack.tcl
proc slacks {path corners} {
    set worst [dict create]
    set section ""
    set lineNumber 0
    foreach line [lines $path] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line] || [regexp {^Group\s+Slack$} $line]} {
            continue
        }
        if {[regexp {^corner (\S+) (max|min)$} $line -> corner delay]} {
            set section [list $corner $delay]
            if {[dict exists $worst $section]} {
                record::fail "$path: line $lineNumber: corner $corner $delay appears twice"
            }
            dict set worst $section ""
            continue
        }
        if {$section eq "" || ![regexp {^(\S+)\s+(\S+)$} $line -> group text]} {
            record::fail "$path: line $lineNumber: unexpected '$line'"
        }
        set slack [record::number $text "$path: line $lineNumber: slack of $group"]
        set previous [dict get $worst $section]
        if {$previous eq "" || $slack < $previous} {
            dict set worst $section $slack
        }
    }
    foreach corner $corners {
        foreach delay {max min} {
            if {![dict exists $worst [list $corner $delay]] || [dict get $worst [list $corner $delay]] eq ""} {
                record::fail "$path: no $delay-delay slack for corner $corner"
            }
        }
    }
    return $worst
}

proc metric {path text key} {
    set matches [regexp -all -inline "\"$key\"\\s*:\\s*(\[^,\\s\}\]+)" $text]
    if {[llength $matches] != 2} {
        record::fail "$path: [expr {[llength $matches] / 2}] values of $key, expected one"
    }
    return [record::number [lindex $matches 1] "$path: $key"]
}

record::run flow {
    set options [record::options $argv {corners {slow fast}} {drc antennas slack metrics}]

    # route
    set drc [records [dict get $options drc] "violation type:"]
    set antennas [records [dict get $options antennas] "Net: "]
    record::emit drc_violations $drc
    record::emit antenna_nets $antennas
    record::emit route_violations [expr {$drc + $antennas}]

    # max delay holds setup and recovery checks, min delay holds hold and removal
    set worst [slacks [dict get $options slack] [dict get $options corners]]
    foreach corner [dict get $options corners] {
        set setup [dict get $worst [list $corner max]]
        set hold [dict get $worst [list $corner min]]
        record::emit setup_${corner}_ns $setup
        record::emit hold_${corner}_ns $hold
        record::emit slack_${corner}_ns [expr {min($setup, $hold)}]
    }

    # size, without fillers
    set path [dict get $options metrics]
    set text [join [lines $path] \n]
    record::emit cells [metric $path $text finish__design__instance__count__stdcell]
    record::emit cell_area_um2 [metric $path $text finish__design__instance__area__stdcell]
    record::emit core_area_um2 [metric $path $text finish__design__core__area]
    record::emit die_area_um2 [metric $path $text finish__design__die__area]
}
