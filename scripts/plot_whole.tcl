source [file join [file dirname [file dirname [file normalize [info script]]]] meas record.tcl]
source [file join [file dirname [file normalize [info script]]] gnuplot.tcl]

record::run plot_whole {
    set options [record::options $argv {width 640 height 420} {file vdd png}]
    set vdd [record::number [dict get $options vdd] --vdd]
    set record [record::load [dict get $options file] time]
    set times [record::column $record time]
    set vout [record::column $record v(vout)]
    set bits {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend bits [record::column $record v(trim$bit)]
    }

    # trim code from the buffered bits, one row every 10 ns is plenty for a plot
    set table [file rootname [dict get $options png]].txt
    file mkdir [file dirname $table]
    set channel [open $table w]
    set last -1
    for {set row 0} {$row < [llength $times]} {incr row} {
        set time [lindex $times $row]
        if {$time - $last < 10e-9} {
            continue
        }
        set last $time
        set code 0
        for {set bit 0} {$bit < 6} {incr bit} {
            if {[lindex $bits $bit $row] > $vdd / 2} {
                incr code [expr {1 << $bit}]
            }
        }
        set value [lindex $vout $row]
        puts $channel [format "%.6g %.6g %d" [expr {1e6 * $time}] $value $code]
    }
    close $channel

    # two panels sharing the time axis
    set script [file rootname [dict get $options png]].gp
    gnuplot_png $script [dict get $options png] [string map [list @TABLE@ $table] {
set multiplot layout 2,1
set grid
set xrange [0:*]
set autoscale xfixmax
set ylabel "VOUT (V)"
set format x ""
set lmargin 10
plot "@TABLE@" using 1:2 with lines lw 1.5 lc rgb "#1f4e99" notitle
set ylabel "trim code"
set xlabel "time (us)"
set format x "%g"
set yrange [-2:65]
set ytics 0,16,64
plot "@TABLE@" using 1:3 with steps lw 1.5 lc rgb "#a03020" notitle
unset multiplot
}] [dict get $options width],[dict get $options height]
}
