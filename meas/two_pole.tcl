source [file join [file dirname [file normalize [info script]]] record.tcl]

# gb and p2 of the two-pole op amp that, closed with feedback factor beta, crosses over at fc with
# the given phase margin: beta a0 / |(1 + j fc/p1)(1 + j fc/p2)| = 1 and
# atan(fc/p1) + atan(fc/p2) = 180 - pm, with p1 = gb / a0
record::run two_pole {
    set options [record::options $argv {beta 0.3333333333333333} {a0-db fc-mhz pm-deg}]
    set a0 [expr {pow(10.0, [record::number [dict get $options a0-db] --a0-db] / 20.0)}]
    set fc [record::number [dict get $options fc-mhz] --fc-mhz]
    set pm [record::number [dict get $options pm-deg] --pm-deg]
    set beta [record::number [dict get $options beta] --beta]
    if {$fc <= 0} {
        record::fail "--fc-mhz must be positive"
    }
    if {$beta <= 0 || $beta > 1} {
        record::fail "--beta must lie in (0, 1]"
    }
    set loop [expr {$beta * $a0}]
    if {$loop <= 1} {
        record::fail [format "a dc loop gain of %.3g never crosses over" $loop]
    }

    # p1 from the gain, p2 from the phase, in turn until p1 stops moving
    set degree [expr {acos(-1) / 180.0}]
    set p1 [expr {$fc / $loop}]
    for {set iteration 0} {$iteration < 100} {incr iteration} {
        set lag [expr {180.0 - $pm - atan($fc / $p1) / $degree}]
        if {$lag <= 0 || $lag >= 90} {
            record::fail [format "a phase margin of %.3f deg at %.4g MHz leaves %.3f deg for a second pole" \
                $pm $fc $lag]
        }
        set p2 [expr {$fc / tan($lag * $degree)}]
        set square [expr {$loop * $loop / (1.0 + pow($fc / $p2, 2)) - 1.0}]
        if {$square <= 0} {
            record::fail [format "a dc loop gain of %.3g cannot cross over at %.4g MHz" $loop $fc]
        }
        set previous $p1
        set p1 [expr {$fc / sqrt($square)}]
        if {abs($p1 - $previous) <= 1e-12 * $p1} {
            break
        }
    }
    if {$iteration == 100} {
        record::fail "no two-pole loop found"
    }

    record::emit gb_mhz [expr {$p1 * $a0}]
    record::emit p2_mhz $p2
}
