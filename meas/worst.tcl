source [file join [file dirname [file normalize [info script]]] record.tcl]

# largest of the figures whose names match, from a file of "name = number" lines
record::run worst {
    set options [record::options $argv {} {file match count name}]
    set count [record::number [dict get $options count] --count]
    if {$count < 1 || $count != round($count)} {
        record::fail "--count must be a whole number of at least 1"
    }

    set path [dict get $options file]
    if {![file isfile $path]} {
        record::fail "no figures in $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set found 0
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> figure text]} {
            record::fail "$path: line $lineNumber: '$line' is not 'name = number'"
        }
        set value [record::number $text "$path: line $lineNumber"]
        if {[string match [dict get $options match] $figure]} {
            if {$found == 0 || $value > $worst} {
                set worst $value
            }
            incr found
        }
    }
    if {$found != $count} {
        record::fail "$path: $found figures match '[dict get $options match]', expected $count"
    }

    record::emit [dict get $options name] $worst
}
