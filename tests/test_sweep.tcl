set sweepScript [file join [file dirname [file dirname [file normalize [info script]]]] scripts sweep.tcl]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    majortrim_sweep_tests_[pid]]
file delete -force $folder

proc writeFile {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a run folder as signoff leaves it, holding only spec/values.csv
proc sweep {table name values args} {
    global sweepScript folder cases
    set run [file join $folder $name run]
    file mkdir [file join $run spec]
    if {$values ne ""} {
        writeFile [file join $run spec values.csv] $values
    }
    return [run_script $sweepScript $table --config [file join $cases sweep.toml] --run $run \
        --doc [file join $folder $name doc] --work [file join $folder $name work] --command "make $table" {*}$args]
}

# cells of a table line that starts with these words, blank cells left out
proc cells {name path words} {
    if {![file isfile $path]} {
        check $name 0 "no $path"
        return ""
    }
    foreach line [split [readFile $path] \n] {
        set found [regexp -all -inline {\S+(?: \S+)*} $line]
        if {[lrange $found 0 [llength $words]-1] eq $words} {
            return [lrange $found [llength $words] end]
        }
    }
    check $name 0 "no line for '$words' in $path"
    return ""
}

proc check_cells {name path words expected} {
    set found [cells $name $path $words]
    if {$found ne ""} {
        check $name [expr {$found eq $expected}] "cells {$found}, expected {$expected}"
    }
}

proc check_ran {name result} {
    check $name [expr {[dict get $result status] == 0}] "exit [dict get $result status]: [dict get $result stderr]"
}

set values [readFile [file join $cases sweep_values.csv]]

# crossings: the worst value where a row has a limit, bold when missed, else the range
set result [sweep crossings whole $values]
check_ran sweep.crossings.run $result
set table [file join $folder whole doc crossings.rst.inc]
check_cells sweep.crossings.legend_wcs $table cold {ss {0 °C} {1.14 V} {wcs resistors, wcs capacitors}}
check_cells sweep.crossings.legend_typical $table hot {tt {85 °C} {1.26 V} typical}
check_cells sweep.crossings.max $table settle.settle_ns {ns {at most 100} 42.25 **101.5** missed}
check_cells sweep.crossings.min $table openloop.a0_db {dB {at least 60} 65.5 61.25 met}
check_cells sweep.crossings.stretch $table psrr.psrr_1mhz_db {dB {at least 40, stretch} **30.5** 41 {missed (stretch)}}
check_cells sweep.crossings.new_bench $table overload.recovery_ns {ns 12 {14 to 15.5} printed}
check_cells sweep.crossings.no_unit $table cal.code {{30 to 35} {29 to 33} printed}
if {[file isfile $table]} {
    check sweep.crossings.counts [string match "*worst of 2 or 3 fixed-seed*" [readFile $table]] \
        "the note does not give 2 or 3 samples"
}

# mismatch: worst, mean and standard deviation at each corner, and the histogram
set result [sweep mismatch whole $values]
check_ran sweep.mismatch.run $result
set table [file join $folder whole doc mismatch.rst.inc]
check_cells sweep.mismatch.limited $table {cal.offset_mv mV hot} {3 1.25 0.5833 0.5907 {at most 1.5} met}
check_cells sweep.mismatch.largest $table {cal.offset_before_mv mV hot} {3 -3 0.1667 2.843 printed}
check_cells sweep.mismatch.code $table {cal.code cold} {3 35 32.33 2.517 printed}
check sweep.mismatch.png [file isfile [file join $folder whole doc mismatch_hist.png]] "no histogram"

# a trial at one corner with fewer samples, as signoff sim leaves it
set trial [join [lsearch -all -inline -regexp [split $values \n] {^row,|hot sample [12],}] \n]
set result [sweep crossings trial $trial --corners hot --samples 2]
check_ran sweep.trial.run $result
check_cells sweep.trial.max [file join $folder trial doc crossings.rst.inc] settle.settle_ns \
    {ns {at most 100} **101.5** missed}
check_fails sweep.trial.unknown_corner [sweep crossings trial $trial --corners warm --samples 2] {no corner warm}
check_fails sweep.trial.one_sample [sweep crossings trial $trial --corners hot --samples 1] {2 or more}
check_fails sweep.trial.full_run [sweep crossings trial $values --corners hot --samples 2] \
    {cold sample 1, which the sweep does not run}

# refusals
check_fails sweep.garbled [sweep crossings garbled [readFile [file join $cases sweep_garbled.csv]]] \
    {line 9: '6l.5' is not a number}
check_fails sweep.missing [sweep crossings missing [readFile [file join $cases sweep_missing.csv]]] \
    {1 values missing, the first is offset at hot sample 3}
check_fails sweep.missing_mismatch [sweep mismatch missing [readFile [file join $cases sweep_missing.csv]]] \
    {1 values missing}
check_fails sweep.no_values [sweep crossings empty ""] {no .*values.csv: signoff did not finish}
check_fails sweep.header [sweep crossings header [string map {row,where where,row} $values]] {unexpected header}
check_fails sweep.quoted [sweep crossings quoted [string map {{dc_gain,cold sample 1,65.5} {dc_gain,"cold sample 1",65.5}} $values]] \
    {line 6: .* is not read here}
check_fails sweep.other_row [sweep crossings other "[string trimright $values \n]\nnoise,cold sample 1,0.3,mV,schematic\n"] \
    {row noise is not in the sweep}
check_fails sweep.unit [sweep crossings unit [string map {{65.5,dB} {65.5,mV}} $values]] {row dc_gain in dB, and in mV}
check_fails sweep.usage [run_script $sweepScript plot] {crossings or mismatch}

# the sweeps repeat the specification's corners, and its rows on their benches, key for key

set root [file dirname [file dirname $sweepScript]]

proc blocks {path header} {
    set found [dict create]
    set inside 0
    set keys {}
    foreach line [split "[readFile $path]\n\[end\]" \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                dict set found [dict get $keys name] $keys
            }
            set inside [expr {$line eq $header}]
            set keys {}
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set keys $key $value
        }
    }
    return $found
}

proc same {first second} {
    if {[string is double -strict $first] && [string is double -strict $second]} {
        return [expr {$first == $second}]
    }
    return [expr {$first eq $second}]
}

proc differing {mine theirs keys} {
    set wrong {}
    foreach key $keys {
        set one [expr {[dict exists $mine $key] ? [dict get $mine $key] : ""}]
        set other [expr {[dict exists $theirs $key] ? [dict get $theirs $key] : ""}]
        if {![same $one $other]} {
            lappend wrong "$key $one against $other"
        }
    }
    return $wrong
}

set limits [file join $root signoff majortrim.limits.toml]
foreach name {crossings mismatch} {
    set path [file join $root sweeps $name.toml]
    set text [readFile $path]
    check sweep.spec.$name.include [regexp -line {^include = "benches/benches.toml"$} $text] \
        "$path does not include benches/benches.toml alone"

    set corners [blocks $path {[[corner]]}]
    dict for {corner keys} [blocks $limits {[[corner]]}] {
        if {[dict exists $corners $corner]} {
            set wrong [differing [dict get $corners $corner] $keys {process vdd temp res cap hbt}]
            check sweep.spec.$name.corner.$corner [expr {$wrong eq ""}] [join $wrong ", "]
        }
    }

    set rows [blocks $path {[[spec]]}]
    set benches [lsort -unique [lmap keys [dict values $rows] {lindex [split [dict get $keys figure] .] 0}]]
    dict for {row keys} [blocks $limits {[[spec]]}] {
        if {[lindex [split [dict get $keys figure] .] 0] ni $benches} {
            continue
        }
        if {![dict exists $rows $row]} {
            check sweep.spec.$name.row.$row 0 "$path has no row $row"
            continue
        }
        set wrong [differing [dict get $rows $row] $keys {figure min max unit stretch}]
        check sweep.spec.$name.row.$row [expr {$wrong eq ""}] [join $wrong ", "]
    }
}

file delete -force $folder
