source [file join [file dirname [file normalize [info script]]] record.tcl]

# second pole of the two-pole op amp with the measured gb whose loop, closed with feedback factor
# beta, has the transistors' phase at their crossover fc: atan(fc/p1) + atan(fc/p2) = 180 - pm,
# with p1 = gb / a0. gb is read where the loop gain falls as an integrator, below the nulling
# zero's lift near fc, so the model's loop crosses somewhat below fc.
record::run two_pole {
    set options [record::options $argv {beta 0.3333333333333333} {a0-db gb-mhz fc-mhz pm-deg}]
    set a0 [expr {pow(10.0, [record::number [dict get $options a0-db] --a0-db] / 20.0)}]
    set gb [record::number [dict get $options gb-mhz] --gb-mhz]
    set fc [record::number [dict get $options fc-mhz] --fc-mhz]
    set pm [record::number [dict get $options pm-deg] --pm-deg]
    set beta [record::number [dict get $options beta] --beta]
    if {$gb <= 0 || $fc <= 0} {
        record::fail "--gb-mhz and --fc-mhz must be positive"
    }
    if {$beta <= 0 || $beta > 1} {
        record::fail "--beta must lie in (0, 1]"
    }
    if {$beta * $a0 <= 1} {
        record::fail [format "a dc loop gain of %.3g never crosses over" [expr {$beta * $a0}]]
    }

    set degree [expr {acos(-1) / 180.0}]
    set p1 [expr {$gb / $a0}]
    set lag [expr {180.0 - $pm - atan($fc / $p1) / $degree}]
    if {$lag <= 0 || $lag >= 90} {
        record::fail [format "a phase margin of %.3f deg at %.4g MHz leaves %.3f deg for a second pole" \
            $pm $fc $lag]
    }
    set p2 [expr {$fc / tan($lag * $degree)}]

    # the model loop's own crossover and phase margin, for the record
    set low $p1
    set high [expr {$beta * $gb * 10.0}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set gain [expr {$beta * $a0 / sqrt((1.0 + pow($middle / $p1, 2)) * (1.0 + pow($middle / $p2, 2)))}]
        if {$gain > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set crossover [expr {sqrt($low * $high)}]
    set margin [expr {180.0 - (atan($crossover / $p1) + atan($crossover / $p2)) / $degree}]

    record::emit gb_mhz $gb
    record::emit p2_mhz $p2
    record::emit model_fc_mhz $crossover
    record::emit model_pm_deg $margin
}
