proc noise {file args} {
    global cases
    return [meas noise --file [file join $cases $file] {*}$args]
}

proc rms {power} {
    return [expr {1e3 * sqrt($power)}]
}

# white 10 nV/rtHz, flicker 1e-9 V^2 / f, and their sum, on 1 kHz to 1 GHz
set white [expr {1e-16 * (1e9 - 1e3)}]
set flicker [expr {1e-9 * log(1e9 / 1e3)}]

set result [noise noise_white.txt]
check_names noise.white.output $result out_rms_mv
check_figure noise.white.out_rms_mv $result out_rms_mv [rms $white] 1e-5
check_figure noise.flicker.out_rms_mv [noise noise_flicker.txt] out_rms_mv [rms $flicker] 1e-5
check_figure noise.both.out_rms_mv [noise noise_both.txt] out_rms_mv [rms [expr {$white + $flicker}]] 1e-4

# a band inside the record, with both edges between points
set from 3.3e4
set to 2.7e7
set whiteBand [expr {1e-16 * ($to - $from)}]
set flickerBand [expr {1e-9 * log($to / $from)}]
check_figure noise.white.band [noise noise_white.txt --from $from --to $to] out_rms_mv [rms $whiteBand] 1e-5
check_figure noise.flicker.band [noise noise_flicker.txt --from $from --to $to] out_rms_mv [rms $flickerBand] 1e-5
set result [noise noise_both.txt --from $from --to $to --name band_rms_mv]
check_names noise.both.renamed $result band_rms_mv
check_figure noise.both.band $result band_rms_mv [rms [expr {$whiteBand + $flickerBand}]] 1e-4

# ends printed 5e-7 inside the band still count as covering it
set edges [expr {1e-16 * (1e9 * (1 - 5e-7) - 1e3 * (1 + 5e-7))}]
check_figure noise.edges.within_tolerance [noise noise_edges.txt] out_rms_mv [rms $edges] 1e-5

# refusals
check_fails noise.short [noise noise_short.txt] {record spans}
check_fails noise.late [noise noise_late.txt] {record spans}
check_fails noise.beyond_record [noise noise_white.txt --to 2e9] {record spans}
check_fails noise.garbled [noise noise_garbled.txt] {line 121: .*not a number}
check_fails noise.negative [noise noise_negative.txt] {negative density}
check_fails noise.nan [noise noise_nan.txt] {nan.*not a number}
check_fails noise.missing_file [noise noise_nothing.txt] {no record}
check_fails noise.inverted_band [noise noise_white.txt --from 1e9 --to 1e3] {--from}
check_fails noise.transient_record [noise settle_rise.txt] {expected 'frequency'}
