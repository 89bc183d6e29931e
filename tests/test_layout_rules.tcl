set rulesScript [file join [file dirname [file dirname [file normalize [info script]]]] layout rules.tcl]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    majortrim_layout_tests_[pid]]
file delete -force $folder
file mkdir $folder

# building a case with Magic into the scratch folder
proc build {name} {
    global cases folder env
    set check layout.[regsub {^layout_} $name ""].build
    if {![info exists env(PDK_ROOT)]} {
        check $check 0 "PDK_ROOT is not set"
        return
    }
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set script [file join $folder build_$name.tcl]
    set channel [open $script w]
    puts $channel [list cd $folder]
    puts $channel [format {if {[catch {source %s} message]} {puts stderr "case failed: $message"}} \
        [list [file join $cases $name.tcl]]]
    puts $channel [list quit -noprompt]
    close $channel
    set errors [file join $folder build_$name.err]
    set ok [expr {![catch {exec timeout 120 magic -dnull -noconsole -rcfile $rcfile $script \
        < /dev/null > [file join $folder build_$name.log] 2> $errors} message]}]
    if {$ok} {
        set channel [open $errors r]
        set message [string trim [read $channel]]
        close $channel
        set ok [expr {![string match "*case failed*" $message]}]
    }
    check $check [expr {$ok && [file isfile [file join $folder $name.mag]]}] $message
}

# plain lines, such as a layer with no wide line, become notes
proc rules {name} {
    global rulesScript folder
    set result [run_script $rulesScript [file join $folder $name.mag]]
    set notes {}
    set malformed {}
    foreach line [dict get $result malformed] {
        if {[regexp {^[a-z0-9_]+: } $line]} {
            lappend notes $line
        } else {
            lappend malformed $line
        }
    }
    dict set result notes $notes
    dict set result malformed $malformed
    return $result
}

proc check_notes {name result expected} {
    set notes [dict get $result notes]
    set clean [expr {[dict get $result status] == 0 && [dict get $result malformed] eq ""}]
    check $name [expr {$clean && $notes eq $expected}] "notes {$notes}, expected {$expected}"
}

proc check_space {name result layer space limit margin} {
    check_figure $name.space $result wide_space_${layer}_um $space 1e-4
    check_figure $name.limit $result wide_space_${layer}_limit_um $limit 1e-4
    check_figure $name.margin $result wide_space_${layer}_margin_um $margin 1e-4
}

proc space_names {layers} {
    set names {}
    foreach layer $layers {
        lappend names wide_space_${layer}_um wide_space_${layer}_limit_um wide_space_${layer}_margin_um
    }
    return $names
}

set none {
    "metal1: no line wider than 0.3 um"
    "metal2: no line wider than 0.39 um"
    "metal3: no line wider than 0.39 um"
    "metal4: no line wider than 0.39 um"
    "metal5: no line wider than 0.39 um"
    "topmetal2: no line wider than 5 um"
}

foreach case [lsort [glob -nocomplain -directory $cases layout_*.tcl]] {
    build [file rootname [file tail $case]]
}

# LU.b, the farthest N+ point from its nearest tie; the 0.4 um contact is a wide Metal1
# line with no neighbour
set result [rules layout_lu_near]
check_names layout.lu_near.output $result lu_b_max_um
check_notes layout.lu_near.notes $result [list \
    "metal1: no space beside a line wider than 0.3 um over a run above 1 um" \
    {*}[lrange $none 1 end] "wide_space: no space beside a wide line on any metal"]
check_figure layout.lu_near.lu_b $result lu_b_max_um 19.9 0.002

check_figure layout.lu_far.lu_b [rules layout_lu_far] lu_b_max_um 20.1 0.002

# the channel at the far edge is N+ as well; without it 19.60 um
check_figure layout.lu_diagonal.lu_b [rules layout_lu_diagonal] lu_b_max_um 20.0 0.002

# farthest midway between two ties, away from every corner
check_figure layout.lu_between.lu_b [rules layout_lu_between] lu_b_max_um \
    [expr {hypot(19.5, 5.0)}] 0.002

# the strip ends at the NWell edge; the n tap and the p tap inside the well do not count
check_figure layout.lu_well.lu_b [rules layout_lu_well] lu_b_max_um 9.0 0.002

check_fails layout.no_tie [rules layout_no_tie] {no substrate tie}
check_fails layout.no_nplus [rules layout_no_nplus] {no N\+ area}

# Metal1 beside lines wider than 0.3 um over runs above 1 um; the 1 um run, the 0.3 um
# line and the corner neighbour are nearer but do not count
set result [rules layout_m1_wide]
check_names layout.m1_wide.output $result [list lu_b_max_um {*}[space_names metal1] wide_space_margin_um]
check_notes layout.m1_wide.notes $result [lrange $none 1 end]
check_figure layout.m1_wide.lu_b $result lu_b_max_um 2.0 0.002
check_space layout.m1_wide $result metal1 0.23 0.22 0.01
check_figure layout.m1_wide.overall $result wide_space_margin_um 0.01 1e-4

set result [rules layout_m1_close]
check_space layout.m1_close $result metal1 0.21 0.22 -0.01
check_figure layout.m1_close.overall $result wide_space_margin_um -0.01 1e-4

set result [rules layout_m1_threshold]
check_space layout.m1_threshold $result metal1 0.2 0.22 -0.02

check_figure layout.m1_run.space [rules layout_m1_run] wide_space_metal1_um 0.19 1e-4

# wide only once the strips, the resistor and the via row are merged; the via row is
# Metal2 as well, but only 0.2 um wide there
set result [rules layout_m1_merged]
check_space layout.m1_merged $result metal1 0.215 0.22 -0.005
check_notes layout.m1_merged.notes $result [lrange $none 1 end]

set result [rules layout_m2]
check_names layout.m2.output $result \
    [list lu_b_max_um {*}[space_names {metal1 metal2}] wide_space_margin_um]
check_space layout.m2.metal2 $result metal2 0.25 0.24 0.01
check_space layout.m2.metal1 $result metal1 0.3 0.22 0.08
check_figure layout.m2.overall $result wide_space_margin_um 0.01 1e-4

# 0.6 um only where the width and the run both pass 10 um; on Metal1 the smallest space
# is beside a 0.5 um line, while the margin comes from the 10.5 um plate
set result [rules layout_wide_run]
check_names layout.wide_run.output $result \
    [list lu_b_max_um {*}[space_names {metal1 metal3 metal4 metal5}] wide_space_margin_um]
check_space layout.wide_run.metal5 $result metal5 0.62 0.6 0.02
check_space layout.wide_run.metal3 $result metal3 0.5 0.24 0.26
check_space layout.wide_run.metal4 $result metal4 0.5 0.24 0.26
check_space layout.wide_run.metal1 $result metal1 0.3 0.22 -0.05
check_figure layout.wide_run.overall $result wide_space_margin_um -0.05 1e-4

# the MiM plate is drawn on Metal5
check_space layout.mim [rules layout_mim] metal5 0.5 0.6 -0.1

# TopMetal2 above 5 um wide over runs above 50 um; TopMetal1 has no such rule
set result [rules layout_topmetal]
check_names layout.topmetal.output $result \
    [list lu_b_max_um {*}[space_names topmetal2] wide_space_margin_um]
check_space layout.topmetal $result topmetal2 5.2 5.0 0.2
check_notes layout.topmetal.notes $result [lrange $none 0 end-1]

# Magic's own error marks are saved in the cell and must be passed over
set result [rules layout_drc_marks]
set marked 0
if {![catch {open [file join $folder layout_drc_marks.mag] r} channel]} {
    set marked [regexp -line {^<< error_} [read $channel]]
    close $channel
}
check layout.drc_marks.saved $marked "the case holds no error marks"
check_space layout.drc_marks $result metal1 0.1 0.22 -0.12

# subcells turned and flipped by Magic
set result [rules layout_hierarchy]
check_figure layout.hierarchy.lu_b $result lu_b_max_um 18.0 0.002
check_space layout.hierarchy $result metal1 0.24 0.22 0.02

# the kit's own nmos, alone and 144 times over with rails and plates; 2.12 um is from a
# 5 nm scan of the flattened device
set device [rules layout_device]
check_names layout.device.output $device lu_b_max_um
check_figure layout.device.lu_b $device lu_b_max_um 2.12 0.002
set start [clock milliseconds]
set result [rules layout_array]
set elapsed [expr {[clock milliseconds] - $start}]
check layout.array.time [expr {$elapsed < 60000}] "$elapsed ms"
check_names layout.array.output $result \
    [list lu_b_max_um {*}[space_names {metal2 metal3}] wide_space_margin_um]
if {[dict exists $device figures lu_b_max_um]} {
    check_figure layout.array.lu_b $result lu_b_max_um [dict get $device figures lu_b_max_um] 1e-4
} else {
    check layout.array.lu_b 0 "no figure from the single device"
}
check_space layout.array.metal2 $result metal2 0.3 0.24 0.06
check_space layout.array.metal3 $result metal3 2.0 0.6 1.4

# refusals
check_fails layout.orphan [rules layout_orphan] {layout_orphan_part.*(not found|couldn't be read)}
check_fails layout.missing [rules layout_nothing] {no layout}

set channel [open [file join $folder layout_garbage.mag] w]
puts $channel "garbage"
close $channel
check_fails layout.garbage [rules layout_garbage] {not a Magic layout}

set channel [open [file join $folder layout_broken.mag] w]
puts $channel "magic\ntech ihp-sg13g2\n<< metal1 >>\nrect 0 0 zz 10\n<< end >>"
close $channel
check_fails layout.broken [rules layout_broken] {format error}

check_fails layout.usage [run_script $rulesScript] {usage}

file delete -force $folder
