proc offset {file args} {
    global cases
    return [meas offset --file [file join $cases $file] --vdd 1.2 {*}$args]
}

set figures {en_us done_us offset_mv offset_signed_mv gp_gn_mv vin_window_v offset_before_mv
             code_before code recovery_ns}

# EN at 2.0005 us and DONE 3.2 us later in every case; recovery with a 20 ns time constant
# from the rail into +/- 2 mV, 20 ns * ln(|rail - vout| / 2 mV)
proc recovery {rail vout} {
    return [expr {20.0 * log(abs($rail - $vout) / 2e-3)}]
}

# offset +1.2 mV after trimming, +4.8 mV before; recovery from VDD
set result [offset offset_positive.txt --idd i(vdd)]
check_names offset.positive.output $result [list {*}$figures idd_ma]
check_figure offset.positive.en_us $result en_us 2.0005 1e-6
check_figure offset.positive.done_us $result done_us 3.2 1e-6
check_figure offset.positive.offset_mv $result offset_mv 1.2 1e-4
check_figure offset.positive.offset_signed_mv $result offset_signed_mv 1.2 1e-4
check_figure offset.positive.gp_gn_mv $result gp_gn_mv -1.2 1e-4
check_figure offset.positive.vin_window_v $result vin_window_v 0.6 1e-6
check_figure offset.positive.offset_before_mv $result offset_before_mv 4.8 1e-4
check_text offset.positive.code_before $result code_before 32
check_text offset.positive.code $result code 39
check_figure offset.positive.recovery_ns $result recovery_ns [recovery 1.2 0.6524] 0.01
check_figure offset.positive.idd_ma $result idd_ma 0.15 1e-5

# mirrored, from the ground rail, in another column order and without a supply column
set result [offset offset_negative.txt]
check_names offset.negative.output $result $figures
check_figure offset.negative.offset_mv $result offset_mv 1.2 1e-4
check_figure offset.negative.offset_signed_mv $result offset_signed_mv -1.2 1e-4
check_figure offset.negative.gp_gn_mv $result gp_gn_mv 1.2 1e-4
check_figure offset.negative.offset_before_mv $result offset_before_mv 4.8 1e-4
check_text offset.negative.code $result code 25
check_figure offset.negative.recovery_ns $result recovery_ns [recovery 0.0 0.6476] 0.01
check_fails offset.negative.no_idd_column [offset offset_negative.txt --idd i(vdd)] {no column 'i\(vdd\)'}

# worse after trimming than before, with a DONE glitch ahead of EN and the midcode
# loaded from reset at 0.5 us
set result [offset offset_worse.txt --idd i(vdd)]
check_text offset.worse.code_before $result code_before 32
check_figure offset.worse.done_us $result done_us 3.2 1e-6
check_figure offset.worse.offset_mv $result offset_mv 3.0 1e-4
check_figure offset.worse.offset_before_mv $result offset_before_mv 0.6 1e-4
check_figure offset.worse.gp_gn_mv $result gp_gn_mv -3.0 1e-4
check_text offset.worse.code $result code 26
check_figure offset.worse.recovery_ns $result recovery_ns [recovery 1.2 0.656] 0.01

# offset in trim steps, offset_signed_mv over |--step-mv|
set result [offset offset_positive.txt --step-mv -0.6]
check_names offset.lsb.output $result [list {*}$figures offset_lsb]
check_figure offset.lsb.negative_step $result offset_lsb 2.0 1e-4
check_figure offset.lsb.positive_step [offset offset_positive.txt --step-mv 0.6] offset_lsb 2.0 1e-4
check_figure offset.lsb.negative_offset [offset offset_negative.txt --step-mv -0.4] offset_lsb -3.0 1e-4
check_figure offset.lsb.exponent [offset offset_negative.txt --step-mv 8e-1] offset_lsb -1.5 1e-4
check_fails offset.lsb.empty_step [offset offset_positive.txt --step-mv ""] {--step-mv: '' is not a number}
check_fails offset.lsb.garbled_step [offset offset_positive.txt --step-mv 0.6O] {--step-mv: '0.6O' is not a number}
check_fails offset.lsb.nan_step [offset offset_positive.txt --step-mv nan] {--step-mv: 'nan' is not a number}
check_fails offset.lsb.zero_step [offset offset_positive.txt --step-mv 0.0] {--step-mv is zero}
check_fails offset.lsb.no_value [offset offset_positive.txt --step-mv] {options come in pairs}

# refusals
check_fails offset.no_done [offset offset_no_done.txt] {v\(done\) never rises}
check_fails offset.short [offset offset_short.txt] {before DONE \+ 1 us}
check_fails offset.undefined_trim [offset offset_undefined.txt] {v\(trim2\).*undefined}
check_fails offset.missing_columns [offset settle_rise.txt] {no column}
check_fails offset.missing_file [offset offset_nothing.txt] {no record}
check_fails offset.no_vdd [meas offset --file [file join $cases offset_positive.txt]] {--vdd is required}
