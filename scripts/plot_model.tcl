source [file join [file dirname [file dirname [file normalize [info script]]]] meas record.tcl]
source [file join [file dirname [file normalize [info script]]] gnuplot.tcl]

record::run plot_model {
    set options [record::options $argv {width 640 height 420 start 100e-9 span 100e-9} {transistors model png}]
    set start [record::number [dict get $options start] --start]
    set span [record::number [dict get $options span] --span]

    # both records on one time grid, with the error in % of each record's own step
    set table [file rootname [dict get $options png]].txt
    file mkdir [file dirname $table]
    set traces {}
    foreach key {transistors model} {
        set record [record::load [dict get $options $key] time]
        set times [record::column $record time]
        set values [record::column $record v(vout)]
        if {![record::covers $times [expr {$start - 20e-9}] [expr {$start + $span}]]} {
            record::fail "[dict get $options $key] does not cover the plotted span"
        }
        set first [record::mean $times $values [expr {$start - 20e-9}] $start]
        set last [record::mean $times $values [expr {[lindex $times end] - 100e-9}] [lindex $times end]]
        lappend traces [list $times $values $first $last]
    }
    set channel [open $table w]
    for {set step 0} {$step <= 1000} {incr step} {
        set time [expr {$start - 0.1 * $span + 1.1 * $span * $step / 1000.0}]
        set row [format %.6g [expr {1e9 * ($time - $start)}]]
        foreach trace $traces {
            lassign $trace times values first last
            set value [record::at $times $values $time]
            append row [format " %.6g %.6g" $value [expr {100.0 * ($value - $last) / ($last - $first)}]]
        }
        puts $channel $row
    }
    close $channel

    # output above, error against the 0.1% band below
    set script [file rootname [dict get $options png]].gp
    gnuplot_png $script [dict get $options png] [string map [list @TABLE@ $table] {
set multiplot layout 2,1
set grid
set key bottom right
set ylabel "VOUT (V)"
set format x ""
set lmargin 10
plot "@TABLE@" using 1:2 with lines lw 1.5 lc rgb "#1f4e99" title "transistors", \
     "@TABLE@" using 1:4 with lines lw 1.5 dt 2 lc rgb "#a03020" title "model"
set key top right
set ylabel "error (% of step)"
set xlabel "time after the step (ns)"
set format x "%g"
set yrange [-1:1]
plot "@TABLE@" using 1:3 with lines lw 1.5 lc rgb "#1f4e99" notitle, \
     "@TABLE@" using 1:5 with lines lw 1.5 dt 2 lc rgb "#a03020" notitle, \
     0.1 with lines lc rgb "#808080" notitle, -0.1 with lines lc rgb "#808080" notitle
unset multiplot
}] [dict get $options width],[dict get $options height]
}
