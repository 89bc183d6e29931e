set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set verbose [expr {"-v" in $argv}]

set passed 0
set failed 0
set seen [dict create]
set misses [dict create]
set number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

# counting

proc report {name ok detail} {
    global passed failed seen misses verbose
    if {[dict exists $seen $name]} {
        set ok 0
        set detail "check name used twice"
        set name "$name (again)"
    }
    dict set seen $name 1
    if {$ok} {
        incr passed
        if {[dict exists $misses $name]} {
            puts "listed miss passes: $name"
        } elseif {$verbose} {
            puts "ok $name"
        }
    } elseif {[dict exists $misses $name]} {
        puts "miss: $name ([dict get $misses $name])"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

set listPath [file join $here misses.txt]
if {[catch {open $listPath r} channel]} {
    report misses.txt 0 "cannot read the list of known misses: $channel"
} else {
    set lineNumber 0
    foreach line [split [read $channel] \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(.*\S)$} $line -> name reason]} {
            report misses.txt:$lineNumber 0 "a known miss needs a check name and a reason"
            continue
        }
        dict set misses $name $reason
    }
    close $channel
}

# running a measurement

proc meas {script args} {
    global root
    return [run_script [file join $root meas $script.tcl] {*}$args]
}

proc run_script {path args} {
    global number
    set errorFile [file tempfile errorPath]
    close $errorFile
    set result [dict create status 0 stdout "" stderr "" figures {} malformed {}]
    if {[catch {open |[list [info nameofexecutable] $path {*}$args 2> $errorPath] r} channel]} {
        dict set result status -1
        dict set result stderr $channel
        file delete $errorPath
        return $result
    }
    set output [read $channel]
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            dict set result status [lindex $code 2]
        } else {
            dict set result status -1
        }
    }
    set errorChannel [open $errorPath r]
    dict set result stderr [string trim [read $errorChannel]]
    close $errorChannel
    file delete $errorPath

    dict set result stdout $output
    if {[string index $output end] eq "\n"} {
        set output [string range $output 0 end-1]
    }
    if {$output ne ""} {
        foreach line [split $output \n] {
            if {[regexp {^(\S+) = (\S+)$} $line -> name value] && [regexp $number $value]} {
                dict set result figures $name $value
            } else {
                dict lappend result malformed $line
            }
        }
    }
    return $result
}

proc describe {result} {
    set text "exit [dict get $result status]"
    if {[dict get $result stderr] ne ""} {
        append text ", stderr: [lindex [split [dict get $result stderr] \n] 0]"
    }
    if {[dict get $result malformed] ne ""} {
        append text ", stray output: [lindex [dict get $result malformed] 0]"
    }
    return $text
}

proc clean {result} {
    return [expr {[dict get $result status] == 0 && [dict get $result malformed] eq ""}]
}

# checks

proc check {name ok {detail ""}} {
    report $name [expr {$ok ? 1 : 0}] $detail
}

# a clean run's printed figure, or a failed check and an empty string
proc printed {name result figure} {
    if {![clean $result]} {
        report $name 0 [describe $result]
    } elseif {![dict exists $result figures $figure]} {
        report $name 0 "no $figure in the output"
    } else {
        return [list [dict get $result figures $figure]]
    }
    return ""
}

proc check_figure {name result figure expected tolerance} {
    foreach value [printed $name $result $figure] {
        report $name [expr {abs($value - $expected) <= $tolerance}] \
            "$figure = $value, expected $expected +/- $tolerance"
    }
}

proc check_text {name result figure expected} {
    foreach value [printed $name $result $figure] {
        report $name [expr {$value eq $expected}] "$figure = $value, expected $expected"
    }
}

proc check_names {name result names} {
    if {![clean $result]} {
        report $name 0 [describe $result]
    } else {
        set printed [dict keys [dict get $result figures]]
        report $name [expr {[lsort $printed] eq [lsort $names]}] "printed {$printed}, expected {$names}"
    }
}

proc check_fails {name result pattern} {
    set status [dict get $result status]
    set ok [expr {$status > 0 && [dict get $result stdout] eq ""
                  && [regexp -nocase -- $pattern [dict get $result stderr]]}]
    report $name $ok "expected a failure matching '$pattern', got [describe $result]"
}

# test files, each in its own interpreter

set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {[llength $files] == 0} {
    report test_files 0 "no tests/test_*.tcl found"
}
foreach file $files {
    set child [interp create]
    foreach command {meas run_script check check_figure check_text check_names check_fails} {
        interp alias $child $command {} $command
    }
    $child eval [list set cases [file join $here cases]]
    if {[catch {$child eval [list source $file]} message]} {
        report [file rootname [file tail $file]].load 0 $message
    }
    interp delete $child
}

foreach name [dict keys $misses] {
    if {![dict exists $seen $name]} {
        puts "listed miss not run: $name"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
