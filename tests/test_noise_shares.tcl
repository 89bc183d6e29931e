# the rawfiles are written by their generator into a folder that is removed at the end
close [file tempfile rawFolder]
file delete $rawFolder
exec [info nameofexecutable] [file join $cases make_rawfiles.tcl] $rawFolder

proc shares {file args} {
    global cases rawFolder
    set folder [expr {[string match *.raw $file] ? $rawFolder : $cases}]
    return [meas noise_shares --file [file join $folder $file] {*}$args]
}

# powers from 1 kHz to 1 GHz: white 1e-16 and 4e-16 V^2/Hz, flicker 1e-9 V^2 over f
set band [expr {1e9 - 1e3}]
set a [expr {1e-16 * $band}]
set b [expr {4e-16 * $band}]
set c [expr {1e-9 * log(1e6)}]
set total [expr {$a + $b + $c}]
proc percent {part} {
    return [expr {100.0 * $part / $::total}]
}

set result [shares noise_shares.raw --groups {{first n.xa.*} {second r.xb.*}}]
check_names shares.names $result {share_first_pct share_second_pct share_core_pct}
check_figure shares.white_small $result share_first_pct [percent $a] 0.01
check_figure shares.white_large $result share_second_pct [percent $b] 0.01
check_figure shares.rest $result share_core_pct [percent $c] 0.01

# groups in the other order, and a pattern that two groups match goes to the first
set result [shares noise_shares.raw --groups {{second r.xb.*} {first n.xa.*}}]
check_figure shares.order.first $result share_first_pct [percent $a] 0.01
check_figure shares.order.second $result share_second_pct [percent $b] 0.01
set result [shares noise_shares.raw --groups {{wide *.x*} {first n.xa.*}} --rest other]
check_fails shares.shadowed $result {no device matches n.xa}
set result [shares noise_shares.raw --groups {{flicker n.xc.*}} --rest rest --name %s_part]
check_names shares.renamed $result {flicker_part rest_part}
check_figure shares.renamed.flicker $result flicker_part [percent $c] 0.01

# a band inside the record
set from 3.3e4
set to 2.7e7
set a [expr {1e-16 * ($to - $from)}]
set b [expr {4e-16 * ($to - $from)}]
set c [expr {1e-9 * log($to / $from)}]
set total [expr {$a + $b + $c}]
set result [shares noise_shares.raw --groups {{first n.xa.*}} --from $from --to $to]
check_figure shares.band.first $result share_first_pct [percent $a] 0.1
check_figure shares.band.rest $result share_core_pct [percent [expr {$b + $c}]] 0.1

# refusals
check_fails shares.short [shares noise_shares_short.raw --groups {{first n.xa.*}}] {bytes of values}
check_fails shares.complex [shares noise_shares_complex.raw --groups {{first n.xa.*}}] {flags}
check_fails shares.missing_device [shares noise_shares_missing.raw --groups {{first n.xa.*}}] {add up}
check_fails shares.no_total [shares noise_shares_no_total.raw --groups {{first n.xa.*}}] {no onoise_spectrum}
check_fails shares.no_match [shares noise_shares.raw --groups {{first n.xz.*}}] {no device matches}
check_fails shares.bad_group [shares noise_shares.raw --groups {{first}}] {a group is}
check_fails shares.beyond_record [shares noise_shares.raw --groups {{first n.xa.*}} --to 2e9] {record spans}
check_fails shares.text_record [shares noise_white.txt --groups {{first n.xa.*}}] {no binary section}
check_fails shares.missing_file [shares noise_nothing.raw --groups {{first n.xa.*}}] {no rawfile}

file delete -force $rawFolder
