# tclsh make_rawfiles.tcl FOLDER
# the noise_shares test's rawfiles, written afresh by the test into a folder of its own
set directory [file normalize [lindex $argv 0]]
file mkdir $directory

proc flicker {f} {
    return [expr {sqrt(1e-9 / $f)}]
}

# noise shares: a binary rawfile of densities as ngspice's write leaves it after .noise, with
# device totals, their sources and the total, on 10 points per decade from 1 kHz to 1 GHz
# a.m1 white 10 nV (its flicker source 0), b.r1 white 20 nV, c.m2 flicker 1e-9 V^2 over f

proc rawfile {name vectors args} {
    set options [dict merge {flags real points {} bytes {}} $args]
    set frequencies {}
    for {set k 30} {$k <= 90} {incr k} {
        lappend frequencies [expr {10.0 ** ($k / 10.0)}]
    }
    set header "Title: * noise shares case\nDate: none\nPlotname: Noise Spectral Density Curves\n"
    append header "Flags: [dict get $options flags]\nNo. Variables: [expr {[llength $vectors] / 2 + 1}]\n"
    set points [dict get $options points]
    append header "No. Points: [expr {$points eq {} ? [llength $frequencies] : $points}]\nVariables:\n"
    append header "\t0\tfrequency\tfrequency grid=3\n"
    set index 0
    foreach {vector script} $vectors {
        append header "\t[incr index]\t$vector\tvoltage-density\n"
    }
    set values {}
    foreach f $frequencies {
        lappend values $f
        foreach {vector script} $vectors {
            lappend values [{*}$script $f]
        }
    }
    set body [binary format q* $values]
    if {[dict get $options bytes] ne ""} {
        set body [string range $body 0 [dict get $options bytes]-1]
    }
    set channel [open [file join $::directory $name] wb]
    puts -nonewline $channel "${header}Binary:\n$body"
    close $channel
}

proc constant {value f} {
    return $value
}
proc shareTotal {f} {
    return [expr {sqrt(1e-16 + 4e-16 + 1e-9 / $f)}]
}

set shareVectors {
    onoise_n.xa.m1.nsg13_lv_nmos {constant 10e-9}
    onoise_n.xa.m1.nsg13_lv_nmos_flicker {constant 0}
    onoise_r.xb.r1 {constant 20e-9}
    onoise_r.xb.r1_thermal {constant 20e-9}
    onoise_n.xc.m2.nsg13_lv_pmos flicker
    onoise_spectrum shareTotal
}
rawfile noise_shares.raw $shareVectors
rawfile noise_shares_short.raw $shareVectors bytes 1000
rawfile noise_shares_complex.raw $shareVectors flags complex
rawfile noise_shares_missing.raw [concat [lrange $shareVectors 0 end-4] [lrange $shareVectors end-1 end]]
rawfile noise_shares_no_total.raw [lrange $shareVectors 0 end-2]
set band [expr {1e9 - 1e3}]
set parts [list [expr {1e-16 * $band}] [expr {4e-16 * $band}] [expr {1e-9 * log(1e6)}]]
set sum [expr {[lindex $parts 0] + [lindex $parts 1] + [lindex $parts 2]}]
puts [format "noise_shares.raw: a %.6f%%, b %.6f%%, c %.6f%%" {*}[lmap part $parts {expr {100.0 * $part / $sum}}]]
