# one png from a gnuplot body: the terminal and output lines go first, the script stays beside the
# figure's table for reading, and a gnuplot error fails the calling script (record.tcl's fail)
proc gnuplot_png {script png body {size 640,400}} {
    set channel [open $script w]
    puts $channel "set terminal pngcairo size $size font \"Sans,9\"\nset output \"$png\"\n$body"
    close $channel
    # gnuplot 6.0 crashes when HOME is set but empty, so it runs without HOME then
    set command [list gnuplot $script]
    if {[info exists ::env(HOME)] && $::env(HOME) eq ""} {
        set command [list env -u HOME gnuplot $script]
    }
    if {[catch {exec {*}$command} message]} {
        record::fail "gnuplot failed on $script: $message"
    }
    record::emit png $png %s
}
