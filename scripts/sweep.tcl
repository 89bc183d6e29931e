source [file join [file dirname [file dirname [file normalize [info script]]]] meas record.tcl]
source [file join [file dirname [file normalize [info script]]] gnuplot.tcl]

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

# corners and rows of a sweep

proc keyValue {where text} {
    regsub {\s*#[^"\]]*$} $text "" text
    if {[regexp {^"([^"\\]*)"$} $text -> word]} {
        return $word
    }
    if {[regexp {^\[(\s*"[^"\\]*"\s*(?:,\s*"[^"\\]*"\s*)*,?\s*)?\]$} $text]} {
        return [lmap {quoted word} [regexp -all -inline {"([^"\\]*)"} $text] {set word}]
    }
    if {$text in {true false}} {
        return $text
    }
    return [record::number $text $where]
}

# Only these keys are read, one line each, and every other line is left to signoff, which has read
# the whole file already. A multi-line value of one of them fails here rather than being misread.
proc configuration {path} {
    set wanted {
        {[[corner]]} {name process temp vdd res cap}
        {[[spec]]} {name figure min max stretch corners samples}
    }
    set entries {}
    set lineNumber 0
    foreach line [split [readText $path] \n] {
        incr lineNumber
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            lappend entries [list $line {}]
        } elseif {[llength $entries] && [regexp {^(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            lassign [lindex $entries end] header entry
            if {[dict exists $wanted $header] && $key in [dict get $wanted $header]} {
                dict set entry $key [keyValue "$path: line $lineNumber" $value]
                lset entries end [list $header $entry]
            }
        }
    }

    set corners {}
    set rows {}
    foreach pair $entries {
        lassign $pair header entry
        if {$header eq {[[corner]]}} {
            lappend corners $entry
        } elseif {$header eq {[[spec]]}} {
            set row [dict merge {name "" figure "" min "" max "" stretch false corners {} samples 0} $entry]
            if {[dict get $row corners] eq "" || [dict get $row samples] < 2} {
                record::fail "$path: row '[dict get $row name]' needs its corners and 2 or more samples"
            }
            lappend rows $row
        }
    }
    if {$rows eq ""} {
        record::fail "$path: no \[\[spec\]\] row"
    }
    return [dict create corners $corners rows $rows]
}

# a trial of fewer corners or samples, as signoff sim ran it
proc narrowed {sweep options} {
    set names [lmap corner [dict get $sweep corners] {dict get $corner name}]
    set kept [split [dict get $options corners] ,]
    foreach name $kept {
        if {$name ni $names} {
            record::fail "no corner $name in [dict get $options config] (corners: [join $names {, }])"
        }
    }
    set samples [dict get $options samples]
    if {$samples ne "" && (![string is integer -strict $samples] || $samples < 2)} {
        record::fail "--samples takes a whole number of 2 or more"
    }
    if {$kept ne ""} {
        dict set sweep corners [lmap corner [dict get $sweep corners] {
            expr {[dict get $corner name] in $kept ? $corner : [continue]}
        }]
    }
    dict set sweep rows [lmap row [dict get $sweep rows] {
        if {$kept ne ""} {
            dict set row corners $kept
        }
        if {$samples ne ""} {
            dict set row samples $samples
        }
        set row
    }]
    return $sweep
}

# figures that signoff left

proc values {run sweep} {
    set csv [file join $run spec values.csv]
    if {![file isfile $csv]} {
        record::fail "no $csv: signoff did not finish"
    }
    set lines [split [string trimright [readText $csv] \n] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        record::fail "$csv: unexpected header '[lindex $lines 0]'"
    }
    set found [dict create]
    set units [dict create]
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set fields [split [string trimright $line \r] ,]
        if {[llength $fields] != 5 || [string first \" $line] >= 0} {
            record::fail "$csv: line $lineNumber: '$line' is not read here"
        }
        lassign $fields name where value unit
        if {![regexp {^(\S+) sample (\d+)$} $where -> corner sample]} {
            record::fail "$csv: line $lineNumber: '$where' names no corner and sample"
        }
        if {[dict exists $units $name] && [dict get $units $name] ne $unit} {
            record::fail "$csv: line $lineNumber: row $name in $unit, and in [dict get $units $name] above"
        }
        dict set units $name $unit
        dict lappend found $name $corner $sample [record::number $value "$csv: line $lineNumber"]
    }

    # every row at every corner and sample, and nothing else, or the run is not this sweep's
    set missing {}
    set rows [dict create]
    foreach row [dict get $sweep rows] {
        set name [dict get $row name]
        dict set rows $name 1
        set have [dict create]
        if {[dict exists $found $name]} {
            foreach {corner sample value} [dict get $found $name] {
                if {$corner ni [dict get $row corners] || $sample > [dict get $row samples]} {
                    record::fail "$csv: row $name has a value at $corner sample $sample, which the sweep does not run"
                }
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
    foreach name [dict keys $found] {
        if {![dict exists $rows $name]} {
            record::fail "$csv: row $name is not in the sweep"
        }
    }
    if {$missing ne ""} {
        record::fail "[llength $missing] values missing, the first is [lindex $missing 0] (see [file join $run spec])"
    }
    return [dict create values $found units $units date [clock format [file mtime $csv] -format {%Y-%m-%d %H:%M}]]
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
    set sweep [narrowed [configuration [dict get $options config]] $options]
    set run [values [dict get $options run] $sweep]
    set found [dict get $run values]
    set corners [dict get $sweep corners]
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
    foreach row [dict get $sweep rows] {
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
        lappend lines [list [dict get $row figure] [dict get $run units [dict get $row name]] [limitText $row] {*}$cells $status]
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
    set sweep [narrowed [configuration [dict get $options config]] $options]
    set run [values [dict get $options run] $sweep]
    set found [dict get $run values]
    set names [lmap corner [dict get $sweep corners] {dict get $corner name}]

    set lines {}
    foreach row [dict get $sweep rows] {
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
            lappend lines [list [dict get $row figure] [dict get $run units [dict get $row name]] $name [llength $list] \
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

    histogram $options [dict get $sweep rows] $found [dict get $run date]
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

proc histogram {options rows found date} {
    set before {}
    set after {}
    foreach row $rows {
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
    if {$command ni {crossings mismatch}} {
        record::fail "the first argument is crossings or mismatch"
    }
    $command [record::options [lrange $argv 1 end] {doc doc work build/sweeps corners "" samples ""} {config run command}]
}
