source [file join [file dirname [file normalize [info script]]] record.tcl]
source [file join [file dirname [file normalize [info script]]] band.tcl]

record::run noise {
    set options [record::options $argv {from 1e3 to 1e9 name out_rms_mv} {file}]
    set from [record::number [dict get $options from] --from]
    set to [record::number [dict get $options to] --to]
    if {$from <= 0 || $to <= $from} {
        record::fail "need 0 < --from < --to, got $from and $to"
    }

    set record [record::load [dict get $options file] frequency]
    set frequencies [record::column $record frequency]
    set densities [record::column $record onoise_spectrum]
    if {[lindex $frequencies 0] <= 0} {
        record::fail "frequency [lindex $frequencies 0] is not positive"
    }
    foreach frequency $frequencies density $densities {
        if {$density < 0} {
            record::fail "negative density $density at $frequency Hz"
        }
    }
    if {![record::covers $frequencies $from $to 1e-6]} {
        record::fail [format "the record spans %.6g Hz to %.6g Hz, not %.6g Hz to %.6g Hz" \
            [lindex $frequencies 0] [lindex $frequencies end] $from $to]
    }
    set from [record::clamp $frequencies $from]
    set to [record::clamp $frequencies $to]

    set power [bandPower $frequencies $densities $from $to]

    record::emit [dict get $options name] [expr {1e3 * sqrt($power)}]
}
