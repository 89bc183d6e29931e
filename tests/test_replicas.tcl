# the stack margins of the openloop and settle benches are read on copies of the core's devices,
# so every copy must keep the schematic's size

set root [file dirname [file dirname $cases]]

proc sizes {path pattern} {
    set found [dict create]
    if {[catch {open $path r} channel]} {
        return $found
    }
    foreach line [split [read $channel] \n] {
        if {[regexp -nocase $pattern $line -> name model]
            && [regexp {w=(\S+)} $line -> width] && [regexp {l=(\S+)} $line -> length]} {
            set fingers 1
            regexp {ng=(\S+)} $line -> fingers
            dict set found [string tolower $name] [list $model $width $length $fingers]
        }
    }
    close $channel
    return $found
}

set schematic [sizes [file join $root circuits majortrim_core.sp] {^X(M\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_\w+)}]
foreach {bench expected} {openloop.inc 8 settle.sp 1} {
    set copies [sizes [file join $root benches $bench] {^xr_(m\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_\w+)}]
    check replicas.$bench.found [expr {[dict size $copies] == $expected}] \
        "found [dict size $copies] copies in benches/$bench, expected $expected"
    dict for {name size} $copies {
        if {![dict exists $schematic $name]} {
            check replicas.$bench.$name 0 "no device X[string toupper $name] in circuits/majortrim_core.sp"
        } else {
            check replicas.$bench.$name [expr {[dict get $schematic $name] eq $size}] \
                "copy {$size}, schematic {[dict get $schematic $name]}"
        }
    }
}
