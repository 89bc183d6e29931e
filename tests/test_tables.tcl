set scripts [file join [file dirname $cases] .. scripts]
set runs [file join $cases runs]

proc macro {macro leaves args} {
    global scripts runs
    return [run_script [file join $scripts macro_settle.tcl] --macro [file join $runs $macro] \
        --leaves [file join $runs $leaves] {*}$args]
}

# the flat macro against the leaves, corner by corner
set result [macro flat leaves]
check_figure macro.tt $result change_tt_pct [expr {100.0 / 39.0}] 0.01
check_figure macro.slow_hot $result change_slow_hot_pct [expr {50.0 / 41.5}] 0.01
check_figure macro.worst $result worst_change_pct [expr {100.0 / 39.0}] 0.01
check_figure macro.flat $result settle_flat_slow_hot_ns 42.0 0.001
check_fails macro.beyond [macro flat far] {differs by 20.00%}
check_figure macro.wider_limit [macro flat far --limit 25] worst_change_pct 20.0 0.01
check_fails macro.silent [macro flat silent] {prints no settle_ns}
check_fails macro.missing_corner [macro flat nothing] {cannot read}
check_fails macro.no_run [macro nothing leaves] {no settle run}

# the rows of two runs side by side
proc views {layout schematic readme} {
    global scripts runs cases
    set copy [file tempfile path]
    close $copy
    file copy -force [file join $cases $readme] $path
    set rst [file tempfile rstPath]
    close $rst
    set result [run_script [file join $scripts view_tables.tcl] --layout [file join $runs $layout] \
        --schematic [file join $runs $schematic] --rst $rstPath --readme $path]
    set channel [open $path r]
    dict set result readme [read $channel]
    close $channel
    set channel [open $rstPath r]
    dict set result rst [read $channel]
    close $channel
    file delete $path $rstPath
    return $result
}

set result [views layout schematic view_readme.md]
check_figure views.rows $result rows 4 0
check_figure views.moved $result rows_moved_over_3_pct 2 0
set readme [dict get $result readme]
check views.readme_row [string match "*| settling of the step | at most 100 | 40.0 ns (slow_hot) | 42.0 ns (slow_hot) | +5.0 | met |*" $readme] \
    "README: $readme"
check views.readme_kept [expr {[string match "# readme*" $readme] && [string match "*<!-- end of rows by view -->\n\ntail\n" $readme]
                               && ![string match "*\nold\n*" $readme]}] "README: $readme"
check views.rst [string match "*   \* - phase margin\n     - at least 55\n     - 58.5 ° (fast_cold)\n     - 58.0 ° (fast_cold)\n     - -0.9\n*" [dict get $result rst]] \
    "rst: [dict get $result rst]"
check views.escaped_bar [string match {*| offset \\|VOUT - VCM\\| / 2 | at most 1.5 | 0.60 mV (slow_hot sample 6) | 0.62 mV (slow_hot sample 6) | +3.3 | met |*} $readme] \
    "README: $readme"
check_fails views.row_missing [views layout short view_readme.md] {layout run has a row}
check_fails views.row_extra [views short layout view_readme.md] {schematic run has a row}
check_fails views.garbled [views layout garbled view_readme.md] {without eight cells}
check_fails views.no_markers [views layout schematic view_readme_bare.md] {lacks the markers}
check_fails views.no_run [views layout nothing view_readme.md] {cannot read}
