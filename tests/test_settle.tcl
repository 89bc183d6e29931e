proc settle {file args} {
    global cases
    return [meas settle --file [file join $cases $file] --signal v(vout) \
        --start 100e-9 --end 600e-9 {*}$args]
}

# first order, tau 10 ns, 0.45 V to 0.85 V and back; tau*ln(1000) and tau*ln(100)
set exact [expr {10.0 * log(1000.0)}]
set coarse [expr {10.0 * log(100.0)}]

set result [settle settle_rise.txt]
check_names settle.rise.output $result {settle_ns overshoot_pct}
check_figure settle.rise.settle_ns $result settle_ns $exact 0.01
check_figure settle.rise.overshoot_pct $result overshoot_pct 0.0 1e-6

check_figure settle.rise.tol_1pct [settle settle_rise.txt --tol 0.01] settle_ns $coarse 0.01

set result [settle settle_rise.txt --name t_settle --overshoot peak]
check_names settle.rise.renamed $result {t_settle peak}
check_figure settle.rise.renamed_value $result t_settle $exact 0.01

# the falling record runs past --end into the next edge
set result [settle settle_fall.txt]
check_figure settle.fall.settle_ns $result settle_ns $exact 0.01
check_figure settle.fall.overshoot_pct $result overshoot_pct 0.0 1e-6
check_figure settle.fall.tol_1pct [settle settle_fall.txt --tol 0.01] settle_ns $coarse 0.01

# second order, expected values from make_cases.tcl (1 ps scan and bisection on the
# analytic response); the rising case leaves the band last below the final value,
# the falling one beyond it
set result [settle settle_ring_rise.txt]
check_figure settle.ring_rise.settle_ns $result settle_ns 192.0726 0.01
check_figure settle.ring_rise.overshoot_pct $result overshoot_pct 37.2326 0.01
check_figure settle.ring_rise.tol_1pct [settle settle_ring_rise.txt --tol 0.01] settle_ns 130.2234 0.01

set result [settle settle_ring_fall.txt]
check_figure settle.ring_fall.settle_ns $result settle_ns 130.0525 0.01
check_figure settle.ring_fall.overshoot_pct $result overshoot_pct 30.9190 0.01
check_figure settle.ring_fall.tol_1pct [settle settle_ring_fall.txt --tol 0.01] settle_ns 82.3194 0.01

# 0.3 mV of drift at the end: too much for tol 0.001, enough for 0.002
check_fails settle.drift.tol_0p1pct [settle settle_drift.txt] {not settled or truncated}
check_figure settle.drift.tol_0p2pct [settle settle_drift.txt --tol 0.002] settle_ns \
    [expr {10.0 * log(0.4 / 0.65e-3)}] 0.01

# a held level kicked at the edge, band relative to the level
set result [settle settle_kick.txt --relative final]
check_figure settle.kick.settle_ns $result settle_ns 43.4281 0.01
check_figure settle.kick.excursion_pct $result overshoot_pct 7.5024 0.01
check_figure settle.rise.relative_final [settle settle_rise.txt --relative final] settle_ns 61.5398 0.01
check_fails settle.kick.relative_step [settle settle_kick.txt] {below 1 mV}
check_fails settle.kick.truncated [settle settle_kick_truncated.txt --relative final] {not settled or truncated}
check_fails settle.bad_relative [settle settle_kick.txt --relative level] {step or final}

# refusals
check_fails settle.truncated [settle settle_truncated.txt] {not settled or truncated}
check_fails settle.moving [settle settle_moving.txt] {not settled or truncated}
check_fails settle.flat [settle settle_flat.txt] {below 1 mV}
check_fails settle.garbled [settle settle_garbled.txt] {line 201: .*not a number}
check_fails settle.short_row [settle settle_short_row.txt] {line 201: 3 fields}
check_fails settle.nan [settle settle_nan.txt] {nan.*not a number}
check_fails settle.repeated_time [settle settle_repeated.txt] {does not increase}
check_fails settle.backwards [settle settle_backwards.txt] {does not increase}
check_fails settle.no_header [settle settle_no_header.txt] {not vector names}
check_fails settle.empty [settle settle_empty.txt] {empty}
check_fails settle.missing_file [settle settle_nothing.txt] {no record}
check_fails settle.missing_column \
    [meas settle --file [file join $cases settle_rise.txt] --signal v(out) --start 100e-9 --end 600e-9] \
    {no column 'v\(out\)'}
check_fails settle.no_initial_window [settle settle_rise.txt --start 10e-9] {initial window}
check_fails settle.end_before_start [settle settle_rise.txt --end 50e-9] {not after}
check_fails settle.bad_option [settle settle_rise.txt --tolerance 0.01] {unknown option}
check_fails settle.bad_number [settle settle_rise.txt --tol 1e-3x] {not a number}
check_fails settle.noise_record [settle noise_white.txt] {expected 'time'}

# several windows in one call, the worst over all and over a pattern
proc windows {file windows args} {
    global cases
    return [meas settle --file [file join $cases $file] --signal v(vout) --windows $windows \
        --name t_%s_ns --overshoot peak_%s_pct {*}$args]
}
set fast [expr {10.0 * log(1000.0)}]
set slow [expr {15.0 * log(1000.0)}]
set riseFall {{rise 100e-9 600e-9} {fall 700e-9 1200e-9}}
set fallRise {{fall 700e-9 1200e-9} {rise 100e-9 600e-9}}

set result [windows settle_two.txt $riseFall --worst {settle_ns {first_ns r*}}]
check_names settle.windows.output $result {t_rise_ns peak_rise_pct t_fall_ns peak_fall_pct settle_ns first_ns}
check_figure settle.windows.rise $result t_rise_ns $fast 0.01
check_figure settle.windows.fall $result t_fall_ns $slow 0.01
check_figure settle.windows.worst_second $result settle_ns $slow 0.01
check_figure settle.windows.pattern $result first_ns $fast 0.01
check_figure settle.windows.reversed [windows settle_two.txt $fallRise --worst settle_ns] settle_ns $slow 0.01

set result [windows settle_two_slow_first.txt $riseFall --worst settle_ns]
check_figure settle.windows.slow_first.rise $result t_rise_ns $slow 0.01
check_figure settle.windows.worst_first $result settle_ns $slow 0.01
check_figure settle.windows.slow_first.reversed [windows settle_two_slow_first.txt $fallRise --worst settle_ns] \
    settle_ns $slow 0.01

# a window's own signal, and --signal given to none
set result [meas settle --file [file join $cases settle_two.txt] --name t_%s_ns --overshoot peak_%s_pct \
    --windows {{out 100e-9 600e-9 v(vout)} {in 700e-9 1200e-9 v(vin)}} --worst settle_ns]
check_figure settle.windows.own_signal $result settle_ns $slow 0.01

# refusals
check_fails settle.windows.past_end [windows settle_two.txt {{rise 100e-9 600e-9} {late 700e-9 1300e-9}}] \
    {not settled or truncated}
check_fails settle.windows.bad_worst [windows settle_two.txt $riseFall --worst {{settle_ns r* f*}}] {not \{figure}
check_fails settle.windows.unbalanced_worst [windows settle_two.txt $riseFall --worst "\{settle_ns"] {list of \{figure}
check_fails settle.windows.no_match [windows settle_two.txt $riseFall --worst {{late_ns l*}}] {no window matches}
check_fails settle.windows.same_name [windows settle_two.txt {{rise 100e-9 600e-9} {rise 700e-9 1200e-9}}] {new word}
check_fails settle.windows.bad_window [windows settle_two.txt {{rise 100e-9}}] {not \{name start end}
check_fails settle.windows.bad_start [windows settle_two.txt {{rise 1OOe-9 600e-9}}] {not a number}
check_fails settle.windows.name_pattern \
    [meas settle --file [file join $cases settle_two.txt] --signal v(vout) --windows $riseFall] {must hold %s}
check_fails settle.windows.with_start [windows settle_two.txt $riseFall --start 100e-9] {do not go with}
check_fails settle.windows.no_signal \
    [meas settle --file [file join $cases settle_two.txt] --name t_%s_ns --overshoot peak_%s_pct \
        --windows $riseFall] {no signal}
check_fails settle.worst_without_windows [settle settle_rise.txt --worst settle_ns] {needs --windows}
