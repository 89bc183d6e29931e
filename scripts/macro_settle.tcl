# tclsh scripts/macro_settle.tcl --macro build/signoff/top --leaves build/signoff/majortrim
# the settle bench's 0.1% settling with the macro extracted flat against the same bench with each
# leaf extracted on its own, at every corner of the macro's run; fails beyond --limit percent
source [file join [file dirname [file dirname [file normalize [info script]]]] meas record.tcl]

proc settling {run corner} {
    set path [file join $run spec settle $corner post.log]
    if {[catch {open $path r} channel]} {
        record::fail "no settle run at $corner: cannot read $path"
    }
    set text [read $channel]
    close $channel
    if {![regexp -line {^settle_ns\s*=\s*(\S+)\s*$} $text -> value]} {
        record::fail "$path prints no settle_ns"
    }
    return [record::number $value "settle_ns in $path"]
}

record::run macro_settle {
    set options [record::options $argv {limit 5} {macro leaves}]
    set macro [dict get $options macro]
    set leaves [dict get $options leaves]
    set limit [record::number [dict get $options limit] --limit]
    set corners [lmap folder [glob -nocomplain -types d -directory [file join $macro spec settle] *] {file tail $folder}]
    if {$corners eq ""} {
        record::fail "no settle run under $macro"
    }
    set worst 0.0
    foreach corner [lsort $corners] {
        set flat [settling $macro $corner]
        set separate [settling $leaves $corner]
        set change [expr {100.0 * ($flat - $separate) / $separate}]
        record::emit settle_flat_${corner}_ns $flat %.2f
        record::emit settle_leaves_${corner}_ns $separate %.2f
        record::emit change_${corner}_pct $change %+.2f
        set worst [expr {max($worst, abs($change))}]
    }
    record::emit worst_change_pct $worst %.2f
    if {$worst > $limit} {
        record::fail "the macro's settling differs by [format %.2f $worst]% from the leaves', more than $limit%"
    }
}
