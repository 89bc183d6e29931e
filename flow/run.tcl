set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set design ihp-sg13g2/majortrim_cal/base
set reports [file join $work reports $design]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# user and system time of the waited-for children, in seconds
proc children_cpu {} {
    set channel [open /proc/self/stat r]
    set stat [read $channel]
    close $channel
    set fields [split [string range $stat [expr {[string last ") " $stat] + 2}] end]]
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}

# a fresh work folder, so that no report of an earlier run is read
file delete -force $work
file mkdir $work
set log [file join $work flow.log]

# an enclosing make's flags would reach the flow's own make
unset -nocomplain env(MAKEFLAGS) env(MFLAGS) env(MAKELEVEL)

set start [clock milliseconds]
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
                WORK_HOME=$work finish >& $log}]} {
    set channel [open $log r]
    puts stderr [join [lrange [split [string trimright [read $channel]] \n] end-19 end] \n]
    close $channel
    fail "the flow stopped, see $log"
}
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
set cpu [children_cpu]

# figures from the flow's reports
if {[catch {exec [info nameofexecutable] [file join $root meas flow.tcl] \
                --drc [file join $reports 5_route_drc.rpt] \
                --antennas [file join $reports drt_antennas.log] \
                --slack [file join $reports 6_finish_corners.rpt] \
                --metrics [file join $work logs $design 6_report.json]} figures]} {
    puts stderr $figures
    fail "the flow's reports could not be read"
}
puts $figures
puts [format "flow_wall_s = %.1f" $wall]
puts [format "flow_cpu_s = %.1f" $cpu]
