source [file join [file dirname [file normalize [info script]]] record.tcl]

# settling time and overshoot of one window [start, end] of a record, in ns and percent
proc settleWindow {record signal start end tol relative} {
    if {$end <= $start} {
        record::fail "--end $end is not after --start $start"
    }
    set times [record::column $record time]
    set values [record::column $record $signal]

    # windows
    set before [expr {$start - 20e-9}]
    if {![record::covers $times $before $start]} {
        record::fail "the record starts at [lindex $times 0] s, after the initial window from $before s"
    }
    if {![record::covers $times $start $end]} {
        record::fail "the record ends at [lindex $times end] s, before --end $end s (not settled or truncated)"
    }
    set tail [expr {$end - 0.2 * ($end - $start)}]

    # levels
    set initial [record::mean $times $values $before $start]
    set final [record::mean $times $values $tail $end]
    set step [expr {$final - $initial}]

    # a disturbance at a held level (a kick) has no step, so its band is a fraction of the level
    if {$relative eq "step"} {
        if {abs($step) < 1e-3} {
            record::fail [format "step of %.3g mV is below 1 mV" [expr {1e3 * $step}]]
        }
        set band [expr {$tol * abs($step)}]
        set scale [expr {abs($step)}]
    } else {
        if {abs($final) < 1e-3} {
            record::fail [format "final level of %.3g mV is below 1 mV" [expr {1e3 * $final}]]
        }
        set band [expr {$tol * abs($final)}]
        set scale [expr {abs($final)}]
    }
    lassign [record::extent $times $values $tail $end] low high
    if {$high - $low > $band / 2} {
        record::fail [format "%.3g mV peak-to-peak over the last 20%% exceeds %.3g mV (not settled or truncated)" \
            [expr {1e3 * ($high - $low)}] [expr {1e3 * $band / 2}]]
    }

    # settling, from the sample before the edge so an exit straddling it is seen
    set first [record::locate $times [record::clamp $times $start]]
    lassign [record::slice $times $values [lindex $times $first] $end] span trace
    set exit [record::lastExit $span $trace $final $band]
    if {$exit eq ""} {
        set settle 0.0
    } else {
        set settle [expr {max(0.0, $exit - $start)}]
    }

    # overshoot beyond the final value, in the direction of the step, or the largest excursion
    # either way from a held level
    set direction [expr {$step > 0 ? 1.0 : -1.0}]
    set peak 0.0
    foreach value [lindex [record::slice $times $values $start $end] 1] {
        if {$relative eq "step"} {
            set peak [expr {max($peak, $direction * ($value - $final))}]
        } else {
            set peak [expr {max($peak, abs($value - $final))}]
        }
    }

    return [list [expr {1e9 * $settle}] [expr {100.0 * $peak / $scale}]]
}

# one window from --start and --end, or several from --windows, each {name start end ?signal?},
# whose figures are named by --name and --overshoot with the window's name in place of %s
record::run settle {
    set options [record::options $argv \
        {tol 0.001 relative step name settle_ns overshoot overshoot_pct signal "" start "" end ""
         windows "" worst ""} {file}]
    set tol [record::number [dict get $options tol] --tol]
    if {$tol <= 0} {
        record::fail "--tol must be positive"
    }
    set relative [dict get $options relative]
    if {$relative ni {step final}} {
        record::fail "--relative is step or final, not '$relative'"
    }

    set windows {}
    if {[dict get $options windows] eq ""} {
        foreach key {signal start end} {
            if {[dict get $options $key] eq ""} {
                record::fail "--$key is required without --windows"
            }
        }
        if {[dict get $options worst] ne ""} {
            record::fail "--worst needs --windows"
        }
        lappend windows [list [dict get $options name] [dict get $options overshoot] \
            [dict get $options start] [dict get $options end] [dict get $options signal]]
    } else {
        if {[dict get $options start] ne "" || [dict get $options end] ne ""} {
            record::fail "--start and --end do not go with --windows"
        }
        foreach pattern [list [dict get $options name] [dict get $options overshoot]] {
            if {[regexp -all {%} $pattern] != 1 || ![string match *%s* $pattern]} {
                record::fail "'$pattern' must hold %s once for the window's name"
            }
        }
        if {[catch {llength [dict get $options windows]} count] || $count == 0} {
            record::fail "--windows is a list of {name start end ?signal?}"
        }
        set names {}
        foreach window [dict get $options windows] {
            if {[catch {llength $window} size] || $size ni {3 4}} {
                record::fail "window '$window' is not {name start end ?signal?}"
            }
            lassign $window name start end signal
            if {![regexp {^[a-z0-9_]+$} $name] || $name in $names} {
                record::fail "window name '$name' is not a new word of a-z, 0-9 and _"
            }
            lappend names $name
            if {$signal eq ""} {
                set signal [dict get $options signal]
                if {$signal eq ""} {
                    record::fail "window $name has no signal and no --signal is given"
                }
            }
            lappend windows [list [format [dict get $options name] $name] \
                [format [dict get $options overshoot] $name] $start $end $signal $name]
        }
    }

    # worst settling over the windows whose names match, each {figure ?pattern?}
    set groups {}
    if {[catch {llength [dict get $options worst]}]} {
        record::fail "--worst is a list of {figure ?pattern?}"
    }
    foreach group [dict get $options worst] {
        if {[catch {llength $group} size] || $size ni {1 2}} {
            record::fail "worst '$group' is not {figure ?pattern?}"
        }
        lassign $group figure pattern
        if {$pattern eq ""} {
            set pattern *
        }
        lappend groups $figure $pattern
    }

    set record [record::load [dict get $options file] time]
    set results {}
    foreach window $windows {
        lassign $window settleName overshootName start end signal
        set start [record::number $start "--start of $settleName"]
        set end [record::number $end "--end of $settleName"]
        lassign [settleWindow $record $signal $start $end $tol $relative] settle peak
        record::emit $settleName $settle
        record::emit $overshootName $peak
        lappend results [lindex $window 5] $settle
    }

    foreach {figure pattern} $groups {
        set worst ""
        foreach {name settle} $results {
            if {[string match $pattern $name] && ($worst eq "" || $settle > $worst)} {
                set worst $settle
            }
        }
        if {$worst eq ""} {
            record::fail "no window matches '$pattern' for $figure"
        }
        record::emit $figure $worst
    }
}
