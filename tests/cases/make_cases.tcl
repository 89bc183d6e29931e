set directory [file dirname [file normalize [info script]]]
if {[llength $argv]} {
    set directory [file normalize [lindex $argv 0]]
}

set pi [expr {acos(-1.0)}]

# writing, in the layout of ngspice wrdata with wr_singlescale, wr_vecnames and numdgt=10

proc headerLine {names} {
    set line ""
    foreach name $names {
        append line [format %-18s " $name"]
    }
    return $line
}

proc rowLine {values} {
    set line ""
    foreach value $values {
        append line [format "% .10e " $value]
    }
    return $line
}

proc fieldLine {fields} {
    set line ""
    foreach field $fields {
        append line [format "%17s " $field]
    }
    return $line
}

proc writeLines {name lines} {
    set channel [open [file join $::directory $name] w]
    fconfigure $channel -translation lf
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

proc writeRecord {name names rows} {
    set lines [list [headerLine $names]]
    foreach row $rows {
        lappend lines [rowLine $row]
    }
    writeLines $name $lines
    return $lines
}

# time grids in whole picoseconds, so no two points coincide by rounding

proc grid {segments} {
    set points {}
    foreach {start end step} $segments {
        for {set t $start} {$t <= $end} {incr t $step} {
            lappend points $t
        }
    }
    set times {}
    foreach point [lsort -integer -unique $points] {
        lappend times [expr {$point * 1e-12}]
    }
    return $times
}

proc ramp {t start width} {
    if {$t <= $start} {
        return 0.0
    }
    if {$t >= $start + $width} {
        return 1.0
    }
    return [expr {($t - $start) / $width}]
}

# settling: amplifier output steps between 0.45 V and 0.85 V, input edge at 100 ns

set edge 100e-9
set tau 10e-9

proc firstOrder {initial final t} {
    if {$t <= $::edge} {
        return $initial
    }
    return [expr {$final + ($initial - $final) * exp(-($t - $::edge) / $::tau)}]
}

proc secondOrder {initial final zeta omega t} {
    if {$t <= $::edge} {
        return $initial
    }
    set x [expr {$t - $::edge}]
    set damped [expr {$omega * sqrt(1.0 - $zeta * $zeta)}]
    set envelope [expr {exp(-$zeta * $omega * $x)}]
    set shape [expr {cos($damped * $x) + $zeta / sqrt(1.0 - $zeta * $zeta) * sin($damped * $x)}]
    return [expr {$final + ($initial - $final) * $envelope * $shape}]
}

proc settleRows {times script} {
    set rows {}
    foreach t $times {
        set vout [{*}$script $t]
        set vin [expr {0.65 - ($vout - 0.65) / 2.0}]
        set idd [expr {-180e-6 - 50e-6 * abs($vout - 0.65)}]
        lappend rows [list $t $vin $vout $idd]
    }
    return $rows
}

set settleNames {time v(vin) v(vout) i(vdd)}
set settleTimes [grid {0 100000 2000  100000 250000 250  250000 600000 2000}]

set riseLines [writeRecord settle_rise.txt $settleNames \
    [settleRows $settleTimes {firstOrder 0.45 0.85}]]

# the falling record runs on past --end into the next edge, which must be ignored
proc fallAndBack {t} {
    if {$t < 650e-9} {
        return [firstOrder 0.85 0.45 $t]
    }
    return [expr {0.85 - 0.4 * exp(-($t - 650e-9) / $::tau)}]
}
writeRecord settle_fall.txt $settleNames \
    [settleRows [grid {0 100000 2000  100000 250000 250  250000 700000 2000}] fallAndBack]

writeRecord settle_truncated.txt $settleNames \
    [settleRows [grid {0 100000 2000  100000 250000 250  250000 450000 2000}] {firstOrder 0.45 0.85}]

proc slowRise {t} {
    if {$t <= $::edge} {
        return 0.45
    }
    return [expr {0.85 - 0.4 * exp(-($t - $::edge) / 100e-9)}]
}
writeRecord settle_moving.txt $settleNames [settleRows $settleTimes slowRise]

# 0.3 mV of drift over the last 100 ns, between the limits for tol 0.001 and 0.002
proc drift {t} {
    set value [firstOrder 0.45 0.85 $t]
    if {$t > 500e-9} {
        set value [expr {$value + 3e3 * ($t - 500e-9)}]
    }
    return $value
}
writeRecord settle_drift.txt $settleNames [settleRows $settleTimes drift]

proc flat {t} {
    return [expr {0.65 + 0.5e-3 * [ramp $t $::edge 1e-9]}]
}
writeRecord settle_flat.txt $settleNames [settleRows $settleTimes flat]

# ringing, sampled every 100 ps through the ring
set ringTimes [grid {0 100000 2000  100000 300000 100  300000 600000 2000}]
set ringCases {
    settle_ring_rise.txt 0.45 0.85 0.3 1.1e8
    settle_ring_fall.txt 0.85 0.45 0.35 1.4e8
}
foreach {name initial final zeta omega} $ringCases {
    writeRecord $name $settleNames [settleRows $ringTimes [list secondOrder $initial $final $zeta $omega]]
}

# last exit from final +/- band of the analytic response: 1 ps scan, then bisection
proc lastExit {initial final zeta omega tol} {
    set band [expr {$tol * abs($final - $initial)}]
    set outside {{t} {
        upvar 1 initial initial final final zeta zeta omega omega band band
        expr {abs([secondOrder $initial $final $zeta $omega $t] - $final) > $band}
    }}
    set last ""
    for {set ps 100000} {$ps <= 600000} {incr ps} {
        if {[apply $outside [expr {$ps * 1e-12}]]} {
            set last $ps
        }
    }
    set low [expr {$last * 1e-12}]
    set high [expr {($last + 1) * 1e-12}]
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[apply $outside $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set side [expr {([secondOrder $initial $final $zeta $omega $low] - $final) * ($final - $initial) > 0
                    ? "overshoot" : "undershoot"}]
    return [list [expr {1e9 * ($low - $::edge)}] $side]
}

# expected figures, printed for the tests
puts [format "settle_rise.txt, settle_fall.txt: settle %.4f ns at tol 0.001, %.4f ns at tol 0.01" \
    [expr {1e9 * $tau * log(1000.0)}] [expr {1e9 * $tau * log(100.0)}]]
foreach {name initial final zeta omega} $ringCases {
    set overshoot [expr {100.0 * exp(-$pi * $zeta / sqrt(1.0 - $zeta * $zeta))}]
    foreach tol {0.001 0.01} {
        lassign [lastExit $initial $final $zeta $omega $tol] settle side
        puts [format "%s tol %g: settle %.4f ns (%s side), overshoot %.4f %%" \
            $name $tol $settle $side $overshoot]
    }
}

# broken records, each made from the rising one
proc spoil {name lineNumber script} {
    set lines $::riseLines
    set fields [regexp -all -inline {\S+} [lindex $lines $lineNumber]]
    lset lines $lineNumber [fieldLine [apply [list {fields} $script] $fields]]
    writeLines $name $lines
}
spoil settle_garbled.txt 200 {lreplace $fields 2 2 8.4O35475983e-01}
spoil settle_short_row.txt 200 {lrange $fields 0 2}
spoil settle_nan.txt 200 {lreplace $fields 2 2 nan}
spoil settle_repeated.txt 200 {lreplace $fields 0 0 1.3700000000e-07}
spoil settle_backwards.txt 200 {lreplace $fields 0 0 1.0000000000e-07}
writeLines settle_no_header.txt [lrange $riseLines 1 end]
writeLines settle_empty.txt {}

# kick: the output held at 0.65 V dips 50 mV at the edge and recovers with tau
proc kick {t} {
    if {$t <= $::edge} {
        return 0.65
    }
    return [expr {0.65 - 0.05 * exp(-($t - $::edge) / $::tau)}]
}
writeRecord settle_kick.txt $settleNames [settleRows $settleTimes kick]
writeRecord settle_kick_truncated.txt $settleNames \
    [settleRows [grid {0 100000 2000  100000 250000 250  250000 450000 2000}] kick]
puts [format "settle_kick.txt: settle %.4f ns at 0.1%% of the level, excursion %.4f %% at the first sample" \
    [expr {1e9 * $tau * log(0.05 / 0.65e-3)}] [expr {100.0 * (0.65 - [kick 100.25e-9]) / 0.65}]]
puts [format "settle_rise.txt: settle %.4f ns at 0.1%% of the level" \
    [expr {1e9 * $tau * log(0.4 / 0.85e-3)}]]

# two steps in one record, for several windows in one call: a rise at 100 ns and a fall at
# 700 ns, one with tau 10 ns and the other with tau 15 ns, in both orders
proc twoSteps {first second t} {
    if {$t < 700e-9} {
        if {$t <= $::edge} {
            return 0.45
        }
        return [expr {0.85 - 0.4 * exp(-($t - $::edge) / $first)}]
    }
    return [expr {0.45 + 0.4 * exp(-($t - 700e-9) / $second)}]
}
set twoTimes [grid {0 100000 2000  100000 250000 250  250000 700000 2000  700000 850000 250  850000 1200000 2000}]
writeRecord settle_two.txt $settleNames [settleRows $twoTimes {twoSteps 10e-9 15e-9}]
writeRecord settle_two_slow_first.txt $settleNames [settleRows $twoTimes {twoSteps 15e-9 10e-9}]
puts [format "settle_two.txt, settle_two_slow_first.txt: settle %.4f ns for tau 10 ns, %.4f ns for tau 15 ns" \
    [expr {1e9 * 10e-9 * log(1000.0)}] [expr {1e9 * 15e-9 * log(1000.0)}]]

# noise: output density on 50 points per decade from 1 kHz to 1 GHz

proc spectrum {first last script} {
    set rows {}
    for {set k [expr {round(50 * log10($first))}]} {$k <= round(50 * log10($last))} {incr k} {
        set f [expr {10.0 ** ($k / 50.0)}]
        lappend rows [list $f [{*}$script $f]]
    }
    return $rows
}

# white 10 nV/rtHz, flicker 1 uV/rtHz at 1 kHz (1e-9 V^2 over f)
proc white {f} {
    return 10e-9
}
proc flicker {f} {
    return [expr {sqrt(1e-9 / $f)}]
}
proc both {f} {
    return [expr {sqrt(1e-16 + 1e-9 / $f)}]
}

set noiseNames {frequency onoise_spectrum}
writeRecord noise_white.txt $noiseNames [spectrum 1e3 1e9 white]
writeRecord noise_flicker.txt $noiseNames [spectrum 1e3 1e9 flicker]
set bothLines [writeRecord noise_both.txt $noiseNames [spectrum 1e3 1e9 both]]
writeRecord noise_short.txt $noiseNames [spectrum 1e3 5e8 both]
writeRecord noise_late.txt $noiseNames [spectrum 1e4 1e9 both]

# ends within 1e-6 of the band, as a simulator may print them
set rows [spectrum 1e3 1e9 white]
lset rows 0 0 [expr {1e3 * (1 + 5e-7)}]
lset rows end 0 [expr {1e9 * (1 - 5e-7)}]
writeRecord noise_edges.txt $noiseNames $rows

proc spoilNoise {name lineNumber field text} {
    set lines $::bothLines
    set fields [regexp -all -inline {\S+} [lindex $lines $lineNumber]]
    lset lines $lineNumber [fieldLine [lreplace $fields $field $field $text]]
    writeLines $name $lines
}
spoilNoise noise_garbled.txt 120 1 4.47213595I0e-09
spoilNoise noise_negative.txt 120 1 -4.4721359550e-09
spoilNoise noise_nan.txt 120 1 nan

# calibration: EN at 2 us, six trim steps of 0.5 us, DONE at 5.2 us, vcm 0.65 V, vin 0.6 V
set vdd 1.2
set recoveryTau 20e-9

# trim code over time: before EN, then one code per SAR step, the last from DONE on
proc trimSteps {steps {load -1e-9}} {
    set times [list $load 2.2e-6 2.7e-6 3.2e-6 3.7e-6 4.2e-6 4.7e-6 5.2e-6]
    set result {}
    if {$load > 0} {
        lappend result -1e-9 000000
    }
    foreach time [lrange $times 0 [llength $steps]-1] bits $steps {
        lappend result $time $bits
    }
    return $result
}

proc trimLevel {steps bit t} {
    set level 0.0
    set previous 0
    foreach {time bits} $steps {
        set value [string index $bits [expr {5 - $bit}]]
        set level [expr {$level + ($value - $previous) * [ramp $t $time 1e-9]}]
        set previous $value
    }
    return [expr {$::vdd * $level}]
}

# before and after are vout - vcm in V, gates is gp - gn after DONE, undefined is a trim
# bit held at mid-supply after DONE, glitch adds a DONE pulse ahead of EN
proc calibration {name args} {
    set case [dict merge {done 1 end 6.4e-6 glitch 0 undefined -1} $args]
    dict with case {}
    set en 2.0e-6
    set doneStart 5.2e-6
    set doneTime [expr {$doneStart + 0.5e-9}]
    set target [expr {0.65 + $after}]

    # both window ends fall in 50 ns gaps, and each window has a stretch of 1 ns steps
    set picoseconds {
        0 770000 10000  830000 880000 1000  950000 950000 1  1010000 5680000 10000
        5200500 5400000 500  5730000 5800000 1000  5800000 6180000 10000  6230000 7000000 10000
    }
    foreach time {0.5e-6 2.0e-6 2.2e-6 2.7e-6 3.2e-6 3.7e-6 4.2e-6 4.7e-6 5.2e-6 1.5e-6 1.52e-6} {
        set centre [expr {round($time * 1e12)}]
        lappend picoseconds [expr {$centre - 1000}] [expr {$centre + 2000}] 100
    }
    set times {}
    foreach t [grid $picoseconds] {
        if {$t <= $end * (1 + 1e-12)} {
            lappend times $t
        }
    }

    set rows {}
    foreach t $times {
        if {$t < $en} {
            set vout [expr {0.65 + $before + 2e-3 * ($t - 0.9e-6) / 0.2e-6}]
        } elseif {$t < $doneTime} {
            set start [expr {0.65 + $before}]
            set vout [expr {$start + ($rail - $start) * [ramp $t $en 5e-9]}]
        } else {
            set vout [expr {$target + ($rail - $target) * exp(-($t - $doneTime) / $::recoveryTau)}]
        }
        set enable [expr {$::vdd * [ramp $t $en 1e-9]}]
        set ready [expr {$done ? $::vdd * [ramp $t $doneStart 1e-9] : 0.0}]
        if {$glitch} {
            set ready [expr {$ready + $::vdd * ([ramp $t 1.5e-6 1e-9] - [ramp $t 1.52e-6 1e-9])}]
        }
        if {$t < $doneTime} {
            set gate 0.0
        } else {
            set gate [expr {$gates + 3e-3 * ($t - ($doneTime + 0.75e-6)) / 0.5e-6}]
        }
        if {$t < $en} {
            set supply -0.15e-3
        } elseif {$t < $doneTime + 0.1e-6} {
            set supply -0.4e-3
        } else {
            set supply [expr {-0.15e-3 - 0.02e-3 * ($t - ($doneTime + 0.75e-6)) / 0.5e-6}]
        }
        set row [dict create time $t v(vout) $vout v(vcm) 0.65 v(en) $enable v(done) $ready \
            v(gp) [expr {0.45 + $gate / 2}] v(gn) [expr {0.45 - $gate / 2}] v(vin) 0.6]
        for {set bit 0} {$bit < 6} {incr bit} {
            set level [trimLevel $steps $bit $t]
            if {$bit == $undefined && $t > $doneStart} {
                set level [expr {$::vdd / 2}]
            }
            dict set row v(trim$bit) $level
        }
        dict set row i(vdd) $supply
        lappend rows $row
    }

    set names [dict get $case order]
    set table {}
    foreach row $rows {
        set values {}
        foreach column $names {
            lappend values [dict get $row $column]
        }
        lappend table $values
    }
    writeRecord $name $names $table
}

set order {time v(vout) v(vcm) v(en) v(done) v(gp) v(gn) v(vin)
           v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vdd)}
set shuffled {time v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
              v(done) v(en) v(vin) v(gn) v(gp) v(vcm) v(vout)}

set positive [trimSteps {100000 100000 110000 101000 100100 100110 100111}]
set negative [trimSteps {100000 100000 010000 011000 011100 011010 011001}]
# the worse case also loads the midcode from reset at 0.5 us
set worse [trimSteps {100000 100000 010000 011000 011100 011010 011011 011010} 0.5e-6]

calibration offset_positive.txt order $order before 9.6e-3 after 2.4e-3 rail 1.2 \
    steps $positive gates -1.2e-3
calibration offset_negative.txt order $shuffled before -9.6e-3 after -2.4e-3 rail 0.0 \
    steps $negative gates 1.2e-3
calibration offset_worse.txt order $order before 1.2e-3 after 6.0e-3 rail 1.2 \
    steps $worse gates -3.0e-3 glitch 1
calibration offset_no_done.txt order $order before 9.6e-3 after 2.4e-3 rail 1.2 \
    steps $positive gates -1.2e-3 done 0
calibration offset_short.txt order $order before 9.6e-3 after 2.4e-3 rail 1.2 \
    steps $positive gates -1.2e-3 end 6.1e-6
calibration offset_undefined.txt order $order before 9.6e-3 after 2.4e-3 rail 1.2 \
    steps $positive gates -1.2e-3 undefined 2

foreach {name after rail} {offset_positive 2.4e-3 1.2 offset_negative -2.4e-3 0.0 offset_worse 6.0e-3 1.2} {
    set target [expr {0.65 + $after}]
    puts [format "%s.txt: recovery %.4f ns" $name \
        [expr {1e9 * $recoveryTau * log(abs($rail - $target) / 2e-3)}]]
}
