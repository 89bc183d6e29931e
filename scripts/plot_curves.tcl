source [file join [file dirname [file dirname [file normalize [info script]]]] meas record.tcl]
source [file join [file dirname [file normalize [info script]]] gnuplot.tcl]

# the datasheet's curves from one corner of a sign-off run: the settle step, the loop gain, the
# output noise density and the wake-up from power-down, each a small png beside its gnuplot script in build/plots

proc write_table {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel $row
    }
    close $channel
}

record::run plot_curves {
    set options [record::options $argv {corner tt work build/plots} {run out}]
    set corner [dict get $options corner]
    set spec [file join [dict get $options run] spec]
    set work [dict get $options work]
    set out [dict get $options out]
    file mkdir $work $out
    set stamp "sign-off run of [clock format [file mtime [file join [dict get $options run] report.json]] -format {%Y-%m-%d %H:%M} -gmt 1], $corner"

    # settle step, time from the rising input edge
    set record [record::load [file join $spec settle $corner settle.dat] time]
    set times [record::column $record time]
    set vout [record::column $record v(vout)]
    set rows {}
    foreach time $times value $vout {
        if {$time >= 0.15e-6} {
            lappend rows [format "%.6g %.6g" [expr {1e9 * ($time - 0.2e-6)}] $value]
        }
    }
    write_table [file join $work settle_$corner.txt] $rows
    gnuplot_png [file join $work settle_$corner.gp] [file join $out settle_$corner.png] [string map \
        [list @TABLE@ [file join $work settle_$corner.txt] @STAMP@ $stamp] {
set grid
set xrange [-50:1000]
set xlabel "time after the input step (ns)"
set ylabel "VOUT (V)"
set title "0.45 V to 0.85 V and back, gain -2, extracted core (@STAMP@)"
plot "@TABLE@" using 1:2 with lines lw 1.5 lc rgb "#1f4e99" notitle
}]

    # loop gain and phase
    set record [record::load [file join $spec loop $corner loop.dat] frequency]
    set rows {}
    foreach frequency [record::column $record frequency] gain [record::column $record tdb] \
            phase [record::column $record tph] {
        lappend rows [format "%.6g %.6g %.6g" $frequency $gain $phase]
    }
    write_table [file join $work loop_$corner.txt] $rows
    gnuplot_png [file join $work loop_$corner.gp] [file join $out loop_$corner.png] [string map \
        [list @TABLE@ [file join $work loop_$corner.txt] @STAMP@ $stamp] {
set grid
set multiplot layout 2,1 title "loop gain at beta = 1/3, extracted core (@STAMP@)"
set logscale x
set xrange [1e3:1e10]
set format x ""
set lmargin 10
set ylabel "gain (dB)"
plot "@TABLE@" using 1:2 with lines lw 1.5 lc rgb "#1f4e99" notitle
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "phase (deg)"
plot "@TABLE@" using 1:3 with lines lw 1.5 lc rgb "#a03020" notitle
unset multiplot
}]

    # output noise density
    set record [record::load [file join $spec noise $corner noise.dat] frequency]
    set rows {}
    foreach frequency [record::column $record frequency] density [record::column $record onoise_spectrum] {
        lappend rows [format "%.6g %.6g" $frequency [expr {1e9 * $density}]]
    }
    write_table [file join $work noise_$corner.txt] $rows
    gnuplot_png [file join $work noise_$corner.gp] [file join $out noise_$corner.png] [string map \
        [list @TABLE@ [file join $work noise_$corner.txt] @STAMP@ $stamp] {
set grid
set logscale xy
set xrange [1e3:1e9]
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "VOUT noise (nV/sqrt(Hz))"
set title "closed-loop output noise, .noise estimate, extracted core (@STAMP@)"
plot "@TABLE@" using 1:2 with lines lw 1.5 lc rgb "#1f4e99" notitle
}]

    # wake-up, time from pd falling
    set record [record::load [file join $spec wake $corner wake.dat] time]
    set rows {}
    foreach time [record::column $record time] vout [record::column $record v(vout)] \
            supply [record::column $record i(vdd)] {
        if {$time >= 0.3e-6} {
            lappend rows [format "%.6g %.6g %.6g" [expr {1e9 * ($time - 0.5e-6)}] $vout [expr {-1e3 * $supply}]]
        }
    }
    write_table [file join $work wake_$corner.txt] $rows
    gnuplot_png [file join $work wake_$corner.gp] [file join $out wake_$corner.png] [string map \
        [list @TABLE@ [file join $work wake_$corner.txt] @STAMP@ $stamp] {
set grid
set multiplot layout 2,1 title "wake-up, VIN at 0.75 V, code 111111, extracted core (@STAMP@)"
set xrange [-200:1000]
set format x ""
set lmargin 10
set ylabel "VOUT (V)"
plot "@TABLE@" using 1:2 with lines lw 1.5 lc rgb "#1f4e99" notitle
set format x "%g"
set xlabel "time after PD falls (ns)"
set ylabel "VDD current (mA)"
plot "@TABLE@" using 1:3 with lines lw 1.5 lc rgb "#a03020" notitle
unset multiplot
}]
}
