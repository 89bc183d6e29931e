source [file join [file dirname [file normalize [info script]]] record.tcl]

record::run settle {
    set options [record::options $argv \
        {tol 0.001 relative step name settle_ns overshoot overshoot_pct} {file signal start end}]
    set start [record::number [dict get $options start] --start]
    set end [record::number [dict get $options end] --end]
    set tol [record::number [dict get $options tol] --tol]
    if {$end <= $start} {
        record::fail "--end $end is not after --start $start"
    }
    if {$tol <= 0} {
        record::fail "--tol must be positive"
    }
    set relative [dict get $options relative]
    if {$relative ni {step final}} {
        record::fail "--relative is step or final, not '$relative'"
    }

    set record [record::load [dict get $options file] time]
    set times [record::column $record time]
    set values [record::column $record [dict get $options signal]]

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

    record::emit [dict get $options name] [expr {1e9 * $settle}]
    record::emit [dict get $options overshoot] [expr {100.0 * $peak / $scale}]
}
