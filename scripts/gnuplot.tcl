# one png from a gnuplot body: the terminal and output lines go first, the script stays beside the
# figure's table for reading, and a gnuplot error fails the calling script (record.tcl's fail)
proc gnuplot_png {script png body {size 640,400}} {
    set channel [open $script w]
    puts $channel "set terminal pngcairo size $size font \"Sans,9\"\nset output \"$png\"\n$body"
    close $channel
    if {[catch {exec gnuplot $script} message]} {
        record::fail "gnuplot failed on $script: $message"
    }
    record::emit png $png %s
}
