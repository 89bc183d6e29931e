set program rules

proc fail {message} {
    return -code error -errorcode {RULES INPUT} $message
}

# N+ is the kit's allnactive (n diffusion and its contacts, n taps, n diodes, nmos channels)
# and a tie its allpactivetap (p taps, p substrate diffusion), both less what lies in an
# NWell, which leaves out an n tap in its well. A metal is what the kit's GDS style writes on it.
set classes {
    nplus     allnactive
    tie       allpactivetap
    nwell     allnwell
    metal1    allm1,sealv1
    metal2    allm2,sealv2
    metal3    allm3,sealv3
    metal4    allm4,sealv4
    metal5    allm5,m5fill,sealv5,mimcap,mimcc
    topmetal2 allm7,m7fill
}

# wide-metal tiers in nm: layer, width above, run above, space
set tiers {
    metal1    300   1000 220
    metal1    10000 10000 600
    metal2    390   1000 240
    metal2    10000 10000 600
    metal3    390   1000 240
    metal3    10000 10000 600
    metal4    390   1000 240
    metal4    10000 10000 600
    metal5    390   1000 240
    metal5    10000 10000 600
    topmetal2 5000  50000 5000
}

# inside Magic: the flattened cell's rectangles in nm, by class

namespace eval flat {}

proc flat::dump {cell folder classes listing} {
    set channel [open $listing w]
    if {[catch {flat::write $cell $folder $classes $channel} message]} {
        puts $channel [list error $message]
    } else {
        puts $channel end
    }
    close $channel
}

proc flat::write {cell folder classes channel} {
    set flatName majortrim_rules_flat
    drc off
    load [file rootname $cell]
    set top [cellname list self]
    foreach name [cellname list allcells] {
        if {$name eq $flatName} {
            error "the layout already holds a cell named $flatName"
        }
        if {[string match *not-found* [cellname flags $name]]} {
            error "subcell $name of $top is not found"
        }
    }

    flatten -nolabels $flatName
    load $flatName
    save [file join $folder $flatName]

    set members [dict create]
    dict for {class types} $classes {
        dict set members $class [tech layers $types]
    }

    set source [open [file join $folder $flatName.mag] r]
    set lines [split [read $source] \n]
    close $source

    # file units are lambda unless a magscale line says otherwise
    set nanometres [expr {1000.0 * [magic::l2u 1]}]
    set section ""
    set lineClasses {}
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set nanometres [expr {1000.0 * [magic::l2u 1] * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
            set lineClasses {}
            if {$section in {checkpaint labels properties end}} {
                continue
            }
            set names [tech layers $section]
            if {$names eq ""} {
                error "line $lineNumber of the flat cell: unknown layer $section"
            }
            dict for {class types} $members {
                foreach name $names {
                    if {$name in $types} {
                        lappend lineClasses $class
                        break
                    }
                }
            }
        } elseif {[string match "rect *" $line] || [string match "tri *" $line]} {
            if {$lineClasses eq ""} {
                continue
            }
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                error "line $lineNumber of the flat cell: non-Manhattan or unreadable $section: $line"
            }
            set corners {}
            foreach value [list $x1 $y1 $x2 $y2] {
                set scaled [expr {$value * $nanometres}]
                if {abs($scaled - round($scaled)) > 1e-6} {
                    error "line $lineNumber of the flat cell: $value is off the 1 nm grid"
                }
                lappend corners [expr {round($scaled)}]
            }
            foreach class $lineClasses {
                puts $channel [list $class {*}$corners]
            }
        }
    }
}

# geometry in integer nm, intervals as flat sorted lists

proc merge {pairs} {
    set merged {}
    set start ""
    foreach pair [lsort -integer -index 0 $pairs] {
        lassign $pair low high
        if {$start eq ""} {
            lassign $pair start end
        } elseif {$low <= $end} {
            if {$high > $end} {
                set end $high
            }
        } else {
            lappend merged $start $end
            lassign $pair start end
        }
    }
    if {$start ne ""} {
        lappend merged $start $end
    }
    return $merged
}

proc subtract {intervals holes} {
    set result {}
    foreach {start end} $intervals {
        foreach {low high} $holes {
            if {$high <= $start} {
                continue
            }
            if {$low >= $end} {
                break
            }
            if {$low > $start} {
                lappend result $start $low
            }
            set start $high
            if {$start >= $end} {
                break
            }
        }
        if {$start < $end} {
            lappend result $start $end
        }
    }
    return $result
}

# union of rects less union of holes, as horizontal slabs {bottom top intervals}
proc sweep {rects {holes {}}} {
    set starts [dict create]
    set levels {}
    foreach kind {0 1} list [list $rects $holes] {
        foreach {x1 y1 x2 y2} $list {
            if {$x2 > $x1 && $y2 > $y1} {
                dict lappend starts $y1 [list $kind $x1 $x2 $y2]
                lappend levels $y1 $y2
            }
        }
    }
    set levels [lsort -integer -unique $levels]

    set slabs {}
    set active {}
    set lastTop ""
    set lastIntervals ""
    foreach bottom [lrange $levels 0 end-1] top [lrange $levels 1 end] {
        set kept {}
        foreach item $active {
            if {[lindex $item 3] > $bottom} {
                lappend kept $item
            }
        }
        set active $kept
        if {[dict exists $starts $bottom]} {
            lappend active {*}[dict get $starts $bottom]
        }
        set fill {}
        set cut {}
        foreach item $active {
            lassign $item kind x1 x2
            if {$kind} {
                lappend cut [list $x1 $x2]
            } else {
                lappend fill [list $x1 $x2]
            }
        }
        set intervals [merge $fill]
        if {[llength $cut]} {
            set intervals [subtract $intervals [merge $cut]]
        }
        if {$intervals eq ""} {
            continue
        }
        if {$lastTop == $bottom && $intervals eq $lastIntervals} {
            lset slabs end 1 $top
        } else {
            lappend slabs [list $bottom $top $intervals]
        }
        set lastTop $top
        set lastIntervals $intervals
    }
    return $slabs
}

# maximal horizontal strips, as Magic's own tiles
proc rectangles {slabs} {
    set rects {}
    set growing [dict create]
    set lastTop ""
    foreach slab $slabs {
        lassign $slab bottom top intervals
        set next [dict create]
        foreach {start end} $intervals {
            set key [list $start $end]
            if {$lastTop eq $bottom && [dict exists $growing $key]} {
                dict set next $key [dict get $growing $key]
                dict unset growing $key
            } else {
                dict set next $key $bottom
            }
        }
        dict for {key from} $growing {
            lappend rects [lindex $key 0] $from [lindex $key 1] $lastTop
        }
        set growing $next
        set lastTop $top
    }
    dict for {key from} $growing {
        lappend rects [lindex $key 0] $from [lindex $key 1] $lastTop
    }
    return $rects
}

proc transpose {rects} {
    set swapped {}
    foreach {x1 y1 x2 y2} $rects {
        lappend swapped $y1 $x1 $y2 $x2
    }
    return $swapped
}

# boundary edges {y x1 x2}: tops face up, bottoms face down
proc boundaries {slabs} {
    set tops {}
    set bottoms {}
    set lastTop ""
    set lastIntervals {}
    foreach slab $slabs {
        lassign $slab bottom top intervals
        if {$lastTop ne "" && $lastTop == $bottom} {
            set below $lastIntervals
        } else {
            foreach {start end} $lastIntervals {
                lappend tops $lastTop $start $end
            }
            set below {}
        }
        foreach {start end} [subtract $below $intervals] {
            lappend tops $bottom $start $end
        }
        foreach {start end} [subtract $intervals $below] {
            lappend bottoms $bottom $start $end
        }
        set lastTop $top
        set lastIntervals $intervals
    }
    foreach {start end} $lastIntervals {
        lappend tops $lastTop $start $end
    }
    return [list $tops $bottoms]
}

# opening by a square of side 2*half: x erosion, y opening per column, x dilation
proc opening {slabs half} {
    set width [expr {2 * $half}]
    set eroded {}
    foreach slab $slabs {
        lassign $slab bottom top intervals
        set kept {}
        foreach {start end} $intervals {
            if {$end - $start > $width} {
                lappend kept [expr {$start + $half}] [expr {$end - $half}]
            }
        }
        if {[llength $kept]} {
            lappend eroded [list $bottom $top $kept]
        }
    }
    set opened {}
    foreach slab [sweep [transpose [rectangles $eroded]]] {
        lassign $slab left right intervals
        set kept {}
        foreach {start end} $intervals {
            if {$end - $start > $width} {
                lappend kept $start $end
            }
        }
        if {[llength $kept]} {
            lappend opened [list $left $right $kept]
        }
    }
    set grown {}
    foreach {y1 x1 y2 x2} [rectangles $opened] {
        lappend grown [expr {$x1 - $half}] $y1 [expr {$x2 + $half}] $y2
    }
    return [sweep $grown]
}

# top and bottom edges in both frames
proc outline {slabs} {
    return [list [boundaries $slabs] [boundaries [sweep [transpose [rectangles $slabs]]]]]
}

# wide edges that are also metal edges
proc shared {wideEdges metalEdges} {
    set byLevel [dict create]
    foreach {level start end} $metalEdges {
        dict lappend byLevel $level $start $end
    }
    set result {}
    foreach {level start end} $wideEdges {
        if {![dict exists $byLevel $level]} {
            continue
        }
        foreach {low high} [dict get $byLevel $level] {
            set from [expr {max($start, $low)}]
            set to [expr {min($end, $high)}]
            if {$to > $from} {
                lappend result $level $from $to
            }
        }
    }
    return $result
}

# smallest gap up to a facing edge over a run longer than run; a pair behind a nearer shape
# still counts, since obstruction is not checked
proc gapAbove {sources targets run} {
    set long {}
    foreach {level start end} $targets {
        if {$end - $start > $run} {
            lappend long $level $start $end
        }
    }
    set targets [lsort -integer -index 0 -stride 3 $long]
    set levels [lmap {level start end} $targets {set level}]
    set best ""
    set count [llength $levels]
    foreach {level start end} $sources {
        if {$end - $start <= $run} {
            continue
        }
        for {set index [expr {[lsearch -sorted -integer -bisect $levels $level] + 1}]} \
                {$index < $count} {incr index} {
            set gap [expr {[lindex $levels $index] - $level}]
            if {$best ne "" && $gap >= $best} {
                break
            }
            set low [lindex $targets [expr {3 * $index + 1}]]
            set high [lindex $targets [expr {3 * $index + 2}]]
            if {min($end, $high) - max($start, $low) > $run} {
                set best $gap
                break
            }
        }
    }
    return $best
}

proc mirror {edges} {
    set flipped {}
    foreach {level start end} $edges {
        lappend flipped [expr {-$level}] $start $end
    }
    return $flipped
}

proc smaller {a b} {
    if {$a eq ""} {
        return $b
    }
    if {$b eq "" || $a <= $b} {
        return $a
    }
    return $b
}

# smallest space beside the wide part in all four directions
proc wideSpace {metalOutline wideOutline run} {
    set best ""
    foreach metal $metalOutline wide $wideOutline {
        lassign $metal tops bottoms
        lassign $wide wideTops wideBottoms
        set best [smaller $best [gapAbove [shared $wideTops $tops] $bottoms $run]]
        set best [smaller $best \
            [gapAbove [mirror [shared $wideBottoms $bottoms]] [mirror $tops] $run]]
    }
    return $best
}

# branch and bound on rectangles: distance to one tie is convex, so its farthest corner bounds
# a cell, and a tie that lies beyond the cell's bound is dropped for the cell's halves
proc farthest {areas ties} {
    set found 0.0
    set cells {}
    foreach {x1 y1 x2 y2} $areas {
        lappend cells [list $x1 $y1 $x2 $y2 $ties]
    }
    set visits 0
    while {[llength $cells]} {
        lassign [lindex $cells end] x1 y1 x2 y2 candidates
        set cells [lrange $cells 0 end-1]
        if {[incr visits] > 1000000} {
            fail "the latch-up search does not converge"
        }

        set near11 Inf
        set near12 Inf
        set near21 Inf
        set near22 Inf
        set bound Inf
        set gaps {}
        foreach {tx1 ty1 tx2 ty2} $candidates {
            set a [expr {max($tx1 - $x1, $x1 - $tx2, 0.0)}]
            set b [expr {max($tx1 - $x2, $x2 - $tx2, 0.0)}]
            set c [expr {max($ty1 - $y1, $y1 - $ty2, 0.0)}]
            set d [expr {max($ty1 - $y2, $y2 - $ty2, 0.0)}]
            set d11 [expr {$a * $a + $c * $c}]
            set d12 [expr {$a * $a + $d * $d}]
            set d21 [expr {$b * $b + $c * $c}]
            set d22 [expr {$b * $b + $d * $d}]
            set near11 [expr {min($near11, $d11)}]
            set near12 [expr {min($near12, $d12)}]
            set near21 [expr {min($near21, $d21)}]
            set near22 [expr {min($near22, $d22)}]
            set bound [expr {min($bound, max($d11, $d12, $d21, $d22))}]
            set gapX [expr {max($tx1 - $x2, $x1 - $tx2, 0.0)}]
            set gapY [expr {max($ty1 - $y2, $y1 - $ty2, 0.0)}]
            lappend gaps [expr {$gapX * $gapX + $gapY * $gapY}]
        }
        set found [expr {max($found, sqrt(max($near11, $near12, $near21, $near22)))}]

        if {sqrt($bound) - $found > 0.5 && ($x2 - $x1 > 0.5 || $y2 - $y1 > 0.5)} {
            set kept {}
            foreach gap $gaps {tx1 ty1 tx2 ty2} $candidates {
                if {$gap <= $bound} {
                    lappend kept $tx1 $ty1 $tx2 $ty2
                }
            }
            if {$x2 - $x1 >= $y2 - $y1} {
                set middle [expr {0.5 * ($x1 + $x2)}]
                lappend cells [list $x1 $y1 $middle $y2 $kept] [list $middle $y1 $x2 $y2 $kept]
            } else {
                set middle [expr {0.5 * ($y1 + $y2)}]
                lappend cells [list $x1 $y1 $x2 $middle $kept] [list $x1 $middle $x2 $y2 $kept]
            }
        }
    }
    return $found
}

proc microns {nanometres} {
    return [format %.3f [expr {$nanometres / 1000.0}]]
}

# reading the layout through Magic

proc readLayout {cell folder} {
    global env classes
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file isfile $rcfile]} {
        fail "no Magic set-up at $rcfile"
    }
    if {![file isfile $cell]} {
        fail "no layout $cell"
    }
    if {[file extension $cell] ne ".mag"} {
        fail "$cell is not a .mag file"
    }
    if {[catch {open $cell r} channel]} {
        fail "cannot open $cell: $channel"
    }
    set first [gets $channel]
    close $channel
    if {$first ne "magic"} {
        fail "$cell is not a Magic layout (first line '[string range $first 0 40]')"
    }

    set listing [file join $folder flat.txt]
    set script [file join $folder dump.tcl]
    set channel [open $script w]
    puts $channel [list cd $folder]
    puts $channel [list namespace eval flat {}]
    foreach name {dump write} {
        puts $channel [list proc flat::$name [info args flat::$name] [info body flat::$name]]
    }
    puts $channel [list flat::dump $cell $folder $classes $listing]
    puts $channel [list quit -noprompt]
    close $channel

    set log [file join $folder magic.log]
    set errors [file join $folder magic.err]
    if {[catch {exec timeout 300 magic -dnull -noconsole -rcfile $rcfile $script \
            < /dev/null > $log 2> $errors} message]} {
        fail "Magic failed on $cell: $message"
    }
    set channel [open $errors r]
    set complaints [read $channel]
    close $channel
    foreach line [split $complaints \n] {
        if {[regexp -nocase {error|couldn't|can't|cannot|not found|fail} $line]} {
            fail "Magic on $cell: [string trim $line]"
        }
    }

    if {![file isfile $listing]} {
        fail "Magic wrote no geometry for $cell"
    }
    set channel [open $listing r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set layers [dict create]
    foreach class [dict keys $classes] {
        dict set layers $class {}
    }
    set ended 0
    foreach line $lines {
        if {$ended} {
            fail "Magic's listing for $cell goes on after its end"
        }
        if {[regexp {^error (.*)$} $line -> message]} {
            fail "Magic on $cell: [lindex $message 0]"
        } elseif {$line eq "end"} {
            set ended 1
        } elseif {[regexp {^(\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> class x1 y1 x2 y2]
                  && [dict exists $layers $class] && $x2 > $x1 && $y2 > $y1} {
            dict lappend layers $class $x1 $y1 $x2 $y2
        } else {
            fail "cannot parse Magic's listing for $cell: '$line'"
        }
    }
    if {!$ended} {
        fail "Magic's listing for $cell is truncated"
    }
    return $layers
}

proc measure {cell} {
    global tiers
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base majortrim_rules_[pid]_[clock microseconds]]
    file mkdir $folder
    set failed [catch {readLayout [file normalize $cell] $folder} layers options]
    file delete -force $folder
    if {$failed} {
        return -options $options $layers
    }

    set lines {}

    # LU.b
    set nwell [dict get $layers nwell]
    set areas [rectangles [sweep [dict get $layers nplus] $nwell]]
    set ties [rectangles [sweep [dict get $layers tie] $nwell]]
    if {$areas eq ""} {
        fail "no N+ area outside an NWell in $cell"
    }
    if {$ties eq ""} {
        fail "no substrate tie outside an NWell in $cell"
    }
    lappend lines "lu_b_max_um = [microns [farthest $areas $ties]]"

    # wide-metal spacing
    set margin ""
    foreach layer {metal1 metal2 metal3 metal4 metal5 topmetal2} {
        set slabs [sweep [dict get $layers $layer]]
        set metalOutline [outline $slabs]
        set space ""
        set layerMargin ""
        set first 1
        foreach {name width run limit} $tiers {
            if {$name ne $layer} {
                continue
            }
            set wide [opening $slabs [expr {$width / 2}]]
            if {$first} {
                set firstWidth $width
                set firstRun $run
                set wideFound [expr {$wide ne ""}]
                set first 0
            }
            if {$wide eq ""} {
                continue
            }
            set gap [wideSpace $metalOutline [outline $wide] $run]
            if {$gap eq ""} {
                continue
            }
            # an equal gap takes the later, stricter limit
            if {$space eq "" || $gap <= $space} {
                set space $gap
                set spaceLimit $limit
            }
            set layerMargin [smaller $layerMargin [expr {$gap - $limit}]]
        }
        if {!$wideFound} {
            lappend lines "$layer: no line wider than [format %g [expr {$firstWidth / 1000.0}]] um"
        } elseif {$space eq ""} {
            lappend lines "$layer: no space beside a line wider than [format %g [expr {$firstWidth / 1000.0}]] um\
                over a run above [format %g [expr {$firstRun / 1000.0}]] um"
        } else {
            lappend lines "wide_space_${layer}_um = [microns $space]"
            lappend lines "wide_space_${layer}_limit_um = [microns $spaceLimit]"
            lappend lines "wide_space_${layer}_margin_um = [microns $layerMargin]"
            set margin [smaller $margin $layerMargin]
        }
    }
    if {$margin eq ""} {
        lappend lines "wide_space: no space beside a wide line on any metal"
    } else {
        lappend lines "wide_space_margin_um = [microns $margin]"
    }
    return $lines
}

if {[llength $argv] != 1 || [string match -* [lindex $argv 0]]} {
    puts stderr "usage: tclsh layout/rules.tcl cell.mag"
    exit 2
}
if {[catch {measure [lindex $argv 0]} result options]} {
    if {[lindex [dict get $options -errorcode] 0] eq "RULES"} {
        puts stderr "$program: $result"
    } else {
        puts stderr "$program: internal error: [dict get $options -errorinfo]"
    }
    exit 1
}
puts [join $result \n]
