# (exp(x) - 1) / x, with the series near zero where the quotient cancels
proc growth {x} {
    if {abs($x) < 1e-6} {
        return [expr {1.0 + $x / 2.0 + $x * $x / 6.0}]
    }
    return [expr {(exp($x) - 1.0) / $x}]
}

# power between fa and fb inside the interval (f1, p1) to (f2, p2)
proc intervalPower {f1 p1 f2 p2 fa fb} {
    if {$p1 <= 0 || $p2 <= 0} {
        # a power law needs both ends positive, so fall back to a straight line
        set pa [expr {$p1 + ($p2 - $p1) * ($fa - $f1) / ($f2 - $f1)}]
        set pb [expr {$p1 + ($p2 - $p1) * ($fb - $f1) / ($f2 - $f1)}]
        return [expr {0.5 * ($pa + $pb) * ($fb - $fa)}]
    }
    set slope [expr {log($p2 / $p1) / log($f2 / $f1)}]
    set pa [expr {$p1 * pow($fa / $f1, $slope)}]
    set span [expr {log($fb / $fa)}]
    return [expr {$pa * $fa * $span * [growth [expr {($slope + 1.0) * $span}]]}]
}

# power of a density record between from and to, with a power law between points
proc bandPower {frequencies densities from to} {
    set power 0.0
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set f1 [lindex $frequencies $i-1]
        set f2 [lindex $frequencies $i]
        set fa [expr {max($f1, $from)}]
        set fb [expr {min($f2, $to)}]
        if {$fb <= $fa} {
            continue
        }
        set power [expr {$power + [intervalPower $f1 [expr {[lindex $densities $i-1] ** 2}] \
                                                $f2 [expr {[lindex $densities $i] ** 2}] $fa $fb]}]
    }
    return $power
}
