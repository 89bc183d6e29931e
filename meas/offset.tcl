source [file join [file dirname [file normalize [info script]]] record.tcl]

proc trimCode {record times vdd at} {
    set code 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set level [record::at $times [record::column $record v(trim$bit)] $at]
        if {$level > 0.8 * $vdd} {
            incr code [expr {1 << $bit}]
        } elseif {$level >= 0.2 * $vdd} {
            record::fail [format "v(trim%d) is %.3f V at %.4f us, an undefined logic level" \
                $bit $level [expr {1e6 * $at}]]
        }
    }
    return $code
}

record::run offset {
    set options [record::options $argv {idd "" gp v(gp) gn v(gn) step-mv ""} {file vdd}]
    set vdd [record::number [dict get $options vdd] --vdd]
    if {$vdd <= 0} {
        record::fail "--vdd must be positive"
    }

    # trim step referred to vin, either sign
    if {[dict exists $argv --step-mv]} {
        set step [record::number [dict get $options step-mv] --step-mv]
        if {$step == 0} {
            record::fail "--step-mv is zero, so the offset has no size in steps"
        }
    }

    set record [record::load [dict get $options file] time]
    set times [record::column $record time]
    foreach name [list v(vout) v(vcm) v(en) v(done) [dict get $options gp] [dict get $options gn] v(vin) \
                  v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)] {
        record::column $record $name
    }
    if {[dict get $options idd] ne ""} {
        set supply [record::column $record [dict get $options idd]]
    }
    set vout [record::column $record v(vout)]
    set deviation [record::difference $vout [record::column $record v(vcm)]]

    # handshake
    set half [expr {$vdd / 2}]
    set en [record::rising $times [record::column $record v(en)] $half [lindex $times 0]]
    if {$en eq ""} {
        record::fail "v(en) never rises through [expr {$vdd / 2}] V"
    }
    set done [record::rising $times [record::column $record v(done)] $half $en]
    if {$done eq ""} {
        record::fail "v(done) never rises through [expr {$vdd / 2}] V after EN"
    }

    # windows
    set from [expr {$done + 0.5e-6}]
    set to [expr {$done + 1e-6}]
    if {![record::covers $times $done $to]} {
        record::fail [format "the record ends at %.4f us, before DONE + 1 us = %.4f us" \
            [expr {1e6 * [lindex $times end]}] [expr {1e6 * $to}]]
    }
    if {![record::covers $times 0.8e-6 1.0e-6]} {
        record::fail "the record does not cover the window from 0.8 us to 1.0 us"
    }

    set offset [expr {[record::mean $times $deviation $from $to] / 2}]
    set offsetBefore [expr {[record::mean $times $deviation 0.8e-6 1.0e-6] / 2}]
    set gates [record::difference [record::column $record [dict get $options gp]] \
        [record::column $record [dict get $options gn]]]
    set gateDifference [record::mean $times $gates $from $to]
    set input [record::mean $times [record::column $record v(vin)] $from $to]

    set codeBefore [trimCode $record $times $vdd 0.9e-6]
    set code [trimCode $record $times $vdd [expr {$done + 0.75e-6}]]

    # recovery into +/- 2 mV of the settled output
    set settled [record::mean $times $vout $from $to]
    lassign [record::slice $times $vout $done $to] span trace
    set exit [record::lastExit $span $trace $settled 2e-3]
    if {$exit eq "Inf"} {
        record::fail "v(vout) is outside +/- 2 mV of its mean at the end of the offset window"
    }
    set recovery [expr {$exit eq "" ? 0.0 : $exit - $done}]

    if {[info exists supply]} {
        set drawn [expr {-[record::mean $times $supply $from $to]}]
    }

    record::emit en_us [expr {1e6 * $en}]
    record::emit done_us [expr {1e6 * ($done - $en)}]
    record::emit offset_mv [expr {1e3 * abs($offset)}]
    record::emit offset_signed_mv [expr {1e3 * $offset}]
    if {[info exists step]} {
        record::emit offset_lsb [expr {1e3 * $offset / abs($step)}]
    }
    record::emit gp_gn_mv [expr {1e3 * $gateDifference}]
    record::emit vin_window_v $input
    record::emit offset_before_mv [expr {1e3 * abs($offsetBefore)}]
    record::emit code_before $codeBefore %d
    record::emit code $code %d
    record::emit recovery_ns [expr {1e9 * $recovery}]
    if {[info exists drawn]} {
        record::emit idd_ma [expr {1e3 * $drawn}]
    }
}
