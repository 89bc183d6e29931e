source [file join [file dirname [file dirname [file normalize [info script]]]] meas record.tcl]
source [file join [file dirname [file normalize [info script]]] gnuplot.tcl]

# configuration files, in the plain subset of TOML that signoff/ and sweeps/ use

proc readText {path} {
    if {![file isfile $path]} {
        record::fail "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc writeText {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

proc tomlValue {path lineNumber text} {
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> inner]} {
        return [string map {\\\" \" \\\\ \\} $inner]
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {$item eq ""} {
                continue
            }
            if {![regexp {^"([^"\\]*)"$} $item -> word]} {
                record::fail "$path: line $lineNumber: only lists of plain strings are read here"
            }
            lappend items $word
        }
        return $items
    }
    if {$text in {true false}} {
        return $text
    }
    return [record::number $text "$path: line $lineNumber"]
}

# list of tables, each a dict of header and keys
proc tomlTables {path} {
    set tables {}
    set current [dict create header "" keys {}]
    set lineNumber 0
    foreach line [split [readText $path] \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?[\w.]+\]\]?$} $line]} {
            lappend tables $current
            set current [dict create header $line keys {}]
        } elseif {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set current keys $key [tomlValue $path $lineNumber $value]
        } else {
            record::fail "$path: line $lineNumber: '$line' is not read here"
        }
    }
    lappend tables $current
    return $tables
}

proc tablesOf {tables header} {
    set found {}
    foreach table $tables {
        if {[dict get $table header] eq $header} {
            lappend found [dict get $table keys]
        }
    }
    return $found
}

proc named {tables header} {
    set found [dict create]
    foreach keys [tablesOf $tables $header] {
        dict set found [dict get $keys name] $keys
    }
    return $found
}

proc includes {path} {
    foreach table [tomlTables $path] {
        if {[dict get $table header] eq "" && [dict exists $table keys include]} {
            return [dict get $table keys include]
        }
    }
    return {}
}

proc same {first second} {
    if {[string is double -strict $first] && [string is double -strict $second]} {
        return [expr {$first == $second}]
    }
    return [expr {$first eq $second}]
}

# rows of a configuration, with their bench, corners and samples

proc rows {tables} {
    set result {}
    foreach keys [tablesOf $tables {[[spec]]}] {
        set row [dict merge {min "" max "" unit "" stretch false corners {} samples 0} $keys]
        if {[dict get $row corners] eq "" || [dict get $row samples] < 2} {
            record::fail "row [dict get $row name] needs its corners and 2 or more samples"
        }
        dict set row bench [lindex [split [dict get $row figure] .] 0]
        lappend result $row
    }
    if {$result eq ""} {
        record::fail "the configuration has no \[\[spec\]\] row"
    }
    return $result
}

# copy of a sweep, checked against sign-off and shortened for a trial

proc configure {options} {
    set from [dict get $options from]
    set text [readText $from]
    set tables [tomlTables $from]

    # the same cells, options and benches as sign-off, through the file that both include
    set shared [lsearch -all -inline -not -glob [includes [dict get $options reference]] *.limits.toml]
    if {$shared eq ""} {
        record::fail "[dict get $options reference]: it includes no benches file beside its limits"
    }
    if {[includes $from] ne $shared} {
        record::fail "$from: it must include $shared, as [dict get $options reference] does"
    }

    # the specification's corners and limits, never eased
    set limits [tomlTables [dict get $options limits]]
    set corners [named $tables {[[corner]]}]
    dict for {name keys} [named $limits {[[corner]]}] {
        if {[dict exists $corners $name]} {
            set mine [dict get $corners $name]
            foreach key [lsort -unique [concat [dict keys $keys] [dict keys $mine]]] {
                if {![dict exists $keys $key] || ![dict exists $mine $key]
                    || ![same [dict get $keys $key] [dict get $mine $key]]} {
                    record::fail "$from: corner $name differs from the specification's in $key"
                }
            }
        }
    }
    set mine [dict create]
    foreach row [rows $tables] {
        dict set mine [dict get $row name] $row
    }
    set benches [lsort -unique [lmap row [dict values $mine] {dict get $row bench}]]
    foreach keys [tablesOf $limits {[[spec]]}] {
        set limit [dict merge {min "" max "" unit "" stretch false} $keys]
        set name [dict get $limit name]
        if {[lindex [split [dict get $limit figure] .] 0] ni $benches} {
            continue
        }
        if {![dict exists $mine $name]} {
            record::fail "$from: the specification's row $name on a bench of this sweep is missing"
        }
        foreach key {figure min max unit stretch} {
            if {![same [dict get $limit $key] [dict get $mine $name $key]]} {
                record::fail "$from: row $name differs from the specification's in $key"
            }
        }
    }

    # trial: fewer corners or samples
    set kept [dict keys $corners]
    if {[dict get $options corners] ne ""} {
        set kept [split [dict get $options corners] ,]
        foreach name $kept {
            if {![dict exists $corners $name]} {
                record::fail "$from: no corner $name (corners: [join [dict keys $corners] {, }])"
            }
        }
    }
    set samples [dict get $options samples]
    if {$samples ne "" && (![string is integer -strict $samples] || $samples < 2)} {
        record::fail "--samples takes a whole number of 2 or more"
    }

    set output {}
    set skip 0
    foreach line [split $text \n] {
        if {[regexp {^[\[#]} $line]} {
            set skip 0
        }
        if {$line eq {[[corner]]}} {
            set skip -1
        }
        if {$skip == -1 && [regexp {^name = "([^"]+)"$} $line -> name]} {
            set skip [expr {$name ni $kept}]
            if {!$skip} {
                lappend output {[[corner]]}
            }
        }
        if {$skip} {
            continue
        }
        if {[regexp {^corners = (\[.*\])$} $line -> list]} {
            set names [lmap name [tomlValue $from 0 $list] {expr {$name in $kept ? "\"$name\"" : [continue]}}]
            set line "corners = \[[join $names {, }]\]"
        } elseif {$samples ne "" && [regexp {^samples = \d+$} $line]} {
            set line "samples = $samples"
        }
        lappend output $line
    }
    writeText [dict get $options to] [join $output \n]
    record::emit config [dict get $options to] %s
}

# figures that signoff left

proc values {run tables} {
    set report [file join $run report.json]
    set csv [file join $run spec values.csv]
    if {![file isfile $report]} {
        record::fail "no $report: signoff did not finish"
    }
    set json [readText $report]
    if {![regexp {"not_run": \[([^\]]*)\]} $json -> notRun]} {
        record::fail "$report: no not_run list"
    }
    if {[string match {*"spec"*} $notRun]} {
        record::fail "$report: the spec group was not run"
    }

    set lines [split [string trimright [readText $csv] \n] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        record::fail "$csv: unexpected header '[lindex $lines 0]'"
    }
    set found [dict create]
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set fields [split [string trimright $line \r] ,]
        if {[llength $fields] != 5 || [string first \" $line] >= 0} {
            record::fail "$csv: line $lineNumber: '$line' is not read here"
        }
        lassign $fields name where value
        if {![regexp {^(\S+) sample (\d+)$} $where -> corner sample]} {
            record::fail "$csv: line $lineNumber: '$where' names no corner and sample"
        }
        dict lappend found $name $corner $sample [record::number $value "$csv: line $lineNumber"]
    }

    # every row at every corner and sample, or the sweep did not run
    set missing {}
    foreach row [rows $tables] {
        set name [dict get $row name]
        set have [dict create]
        if {[dict exists $found $name]} {
            foreach {corner sample value} [dict get $found $name] {
                dict set have "$corner sample $sample" 1
            }
        }
        foreach corner [dict get $row corners] {
            for {set sample 1} {$sample <= [dict get $row samples]} {incr sample} {
                if {![dict exists $have "$corner sample $sample"]} {
                    lappend missing "$name at $corner sample $sample"
                }
            }
        }
    }
    if {$missing ne ""} {
        record::fail "[llength $missing] values missing, the first is [lindex $missing 0] (see [file join $run spec])"
    }
    return [dict create values $found date [clock format [file mtime $report] -format {%Y-%m-%d %H:%M}]]
}

# statistics

proc numbers {found name corner} {
    set result {}
    foreach {where sample value} [dict get $found $name] {
        if {$where eq $corner} {
            lappend result $value
        }
    }
    return $result
}

proc mean {list} {
    return [expr {[tcl::mathop::+ {*}$list] / double([llength $list])}]
}

proc deviation {list} {
    set centre [mean $list]
    set sum 0.0
    foreach value $list {
        set sum [expr {$sum + ($value - $centre) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $list] - 1))}]
}

# the worst value against the row's limit, else the farthest from the figure's centre
proc worst {row list} {
    if {[dict get $row max] ne ""} {
        return [tcl::mathfunc::max {*}$list]
    }
    if {[dict get $row min] ne ""} {
        return [tcl::mathfunc::min {*}$list]
    }
    set centre [expr {[dict get $row figure] eq "cal.code" ? 32 : 0}]
    set far [lindex $list 0]
    foreach value $list {
        if {abs($value - $centre) > abs($far - $centre)} {
            set far $value
        }
    }
    return $far
}

proc within {row value} {
    set min [dict get $row min]
    set max [dict get $row max]
    return [expr {($min eq "" || $value >= $min) && ($max eq "" || $value <= $max)}]
}

proc limitText {row} {
    set parts {}
    if {[dict get $row min] ne ""} {
        lappend parts [format "at least %g" [dict get $row min]]
    }
    if {[dict get $row max] ne ""} {
        lappend parts [format "at most %g" [dict get $row max]]
    }
    set text [join $parts ", "]
    if {$text ne "" && [dict get $row stretch]} {
        append text ", stretch"
    }
    return $text
}

proc figureText {value} {
    return [format %.4g $value]
}

# reStructuredText

proc simpleTable {caption columns rows} {
    set widths {}
    foreach column $columns {
        lappend widths [string length $column]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set format [join [lmap width $widths {string cat %- $width s}] "  "]
    set lines [list ".. table:: $caption" "" "   $rule" "   [string trimright [format $format {*}$columns]]" "   $rule"]
    foreach row $rows {
        lappend lines "   [string trimright [format $format {*}$row]]"
    }
    lappend lines "   $rule" ""
    return [join $lines \n]
}

proc stamp {options date} {
    return ".. Generated by `[dict get $options command]` (scripts/sweep.tcl) from the signoff run of $date. Do not edit.\n\n"
}

# crossings: every figure at every crossing

proc crossings {options} {
    set tables [tomlTables [dict get $options config]]
    set run [values [dict get $options run] $tables]
    set found [dict get $run values]
    set corners [tablesOf $tables {[[corner]]}]
    set names [lmap corner $corners {dict get $corner name}]

    set legend {}
    foreach corner $corners {
        set passives typical
        if {[dict exists $corner res]} {
            set passives "[dict get $corner res] resistors, [dict get $corner cap] capacitors"
        }
        lappend legend [list [dict get $corner name] [dict get $corner process] \
            [format "%g °C" [dict get $corner temp]] [format "%.2f V" [dict get $corner vdd]] $passives]
    }

    set lines {}
    set counts {}
    foreach row [rows $tables] {
        set limited [expr {[limitText $row] ne ""}]
        set cells {}
        set missed 0
        foreach name $names {
            if {$name ni [dict get $row corners]} {
                lappend cells ""
                continue
            }
            set list [numbers $found [dict get $row name] $name]
            lappend counts [llength $list]
            if {$limited} {
                set value [worst $row $list]
                if {[within $row $value]} {
                    lappend cells [figureText $value]
                } else {
                    lappend cells "**[figureText $value]**"
                    incr missed
                }
            } else {
                set least [figureText [tcl::mathfunc::min {*}$list]]
                set greatest [figureText [tcl::mathfunc::max {*}$list]]
                lappend cells [expr {$least eq $greatest ? $least : "$least to $greatest"}]
            }
        }
        set status [expr {!$limited ? "printed" : $missed ? "missed" : "met"}]
        if {$limited && [dict get $row stretch]} {
            append status " (stretch)"
        }
        lappend lines [list [dict get $row figure] [dict get $row unit] [limitText $row] {*}$cells $status]
    }
    set samples [lsort -unique $counts]

    set text [stamp $options [dict get $run date]]
    append text [simpleTable "Crossings" {crossing process temperature supply passives} $legend] \n
    append text "Each cell holds the worst of [join $samples { or }] fixed-seed mismatch samples for a row with a limit,\n"
    append text "and the least and greatest value otherwise. A missed value is set in bold.\n\n"
    append text [simpleTable "Figures at the crossings" [list figure unit limit {*}$names status] $lines]
    set path [file join [dict get $options doc] crossings.rst.inc]
    writeText $path $text
    record::emit table $path %s
}

# mismatch: statistics at each corner and a histogram of the offset

proc mismatch {options} {
    set tables [tomlTables [dict get $options config]]
    set run [values [dict get $options run] $tables]
    set found [dict get $run values]
    set names [lmap corner [tablesOf $tables {[[corner]]}] {dict get $corner name}]

    set lines {}
    foreach row [rows $tables] {
        foreach name $names {
            if {$name ni [dict get $row corners]} {
                continue
            }
            set list [numbers $found [dict get $row name] $name]
            set value [worst $row $list]
            set status printed
            if {[limitText $row] ne ""} {
                set status [expr {[within $row $value] ? "met" : "missed"}]
            }
            lappend lines [list [dict get $row figure] [dict get $row unit] $name [llength $list] \
                [figureText $value] [figureText [mean $list]] [figureText [deviation $list]] [limitText $row] $status]
        }
    }

    set text [stamp $options [dict get $run date]]
    append text [simpleTable "Calibration over fixed-seed mismatch samples" \
        {figure unit corner samples worst mean "standard deviation" limit status} $lines] \n
    append text "The worst code is the one farthest from the reset code 32, and the worst value of a figure\n"
    append text "with no limit is the one of largest magnitude.\n"
    set path [file join [dict get $options doc] mismatch.rst.inc]
    writeText $path $text
    record::emit table $path %s

    histogram $options $tables $found [dict get $run date]
}

proc bins {list width} {
    set counts [dict create]
    foreach value $list {
        dict incr counts [expr {int(floor(abs($value) / $width))}]
    }
    set rows {}
    foreach bin [lsort -integer [dict keys $counts]] {
        lappend rows [format "%.6g %d" [expr {($bin + 0.5) * $width}] [dict get $counts $bin]]
    }
    return [join $rows \n]
}

proc histogram {options tables found date} {
    set before {}
    set after {}
    foreach row [rows $tables] {
        foreach {variable figure} {before cal.offset_before_mv after cal.offset_mv} {
            if {[dict get $row figure] eq $figure} {
                foreach {corner sample value} [dict get $found [dict get $row name]] {
                    lappend $variable $value
                }
            }
        }
    }
    if {$before eq "" || $after eq ""} {
        record::fail "the histogram needs rows on cal.offset_before_mv and cal.offset_mv"
    }

    set png [file join [dict get $options doc] mismatch_hist.png]
    set work [dict get $options work]
    writeText [file join $work before.txt] "[bins $before 0.25]\n"
    writeText [file join $work after.txt] "[bins $after 0.05]\n"
    set script [file join $work mismatch_hist.gp]
    set tallest [tcl::mathfunc::max {*}[lmap line [split "[bins $before 0.25]\n[bins $after 0.05]" \n] {lindex $line 1}]]
    gnuplot_png $script $png [string map [list @WORK@ $work @COUNT@ [llength $after] \
        @YSTEP@ [expr {max(1, int(ceil($tallest / 5.0)))}] \
        @NOTE@ "[dict get $options command], run of $date"] {
set multiplot layout 2,1
set style fill solid 0.6 border -1
set grid ytics
set ylabel "samples"
set yrange [0:*]
set ytics @YSTEP@
set lmargin 10
set title "offset referred to VIN before trim (mV), @COUNT@ samples of all corners" offset 0,-0.5
set xrange [0:*]
set boxwidth 0.225
plot "@WORK@/before.txt" using 1:2 with boxes lc rgb "#a03020" notitle
set title "after calibration (mV)" offset 0,-0.5
set xrange [0:1.6<*]
set boxwidth 0.045
set bmargin 3.5
set arrow 1 from 1.5, graph 0 to 1.5, graph 1 nohead dt 2 lc rgb "#404040"
set label 1 "limit" at 1.5, graph 0.9 right offset -0.5,0
set label 2 "@NOTE@" at screen 0.99, screen 0.025 right font "Sans,7" tc rgb "#606060" noenhanced
plot "@WORK@/after.txt" using 1:2 with boxes lc rgb "#1f4e99" notitle
unset multiplot
}]
}

record::run sweep {
    set command [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    switch -- $command {
        config {
            configure [record::options $arguments {corners "" samples ""} {from to reference limits}]
        }
        crossings - mismatch {
            $command [record::options $arguments {doc doc work build/sweeps} {config run command}]
        }
        default {
            record::fail "the first argument is config, crossings or mismatch"
        }
    }
}
