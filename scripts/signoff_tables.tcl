source [file join [file dirname [file dirname [file normalize [info script]]]] meas record.tcl]

# figures that a sign-off run's benches printed, by bench, corner and sample

set corners {tt slow_cold slow_hot fast_cold}

proc figures {folder} {
    set found [dict create]
    foreach log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {![file isfile $path]} {
            continue
        }
        set channel [open $path r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
                dict set found $name $value
            }
        }
        close $channel
    }
    return $found
}

proc runs {run bench corner} {
    set base [file join $run spec $bench]
    set folders [glob -nocomplain -types d -directory $base ${corner} ${corner}_sample_*]
    if {$folders eq ""} {
        record::fail "no run of $bench at $corner under $base"
    }
    return [lmap folder [lsort -dictionary $folders] {figures $folder}]
}

proc value {run bench corner name} {
    set values {}
    foreach found [runs $run $bench $corner] {
        if {![dict exists $found $name]} {
            record::fail "$bench at $corner printed no $name"
        }
        lappend values [dict get $found $name]
    }
    return $values
}

# one cell: the value, or the worst of the samples, or their range
proc cell {values how digits} {
    if {$digits eq "g"} {
        set format %.3g
    } else {
        set format %.${digits}f
    }
    switch $how {
        max {return [format $format [tcl::mathfunc::max {*}$values]]}
        min {return [format $format [tcl::mathfunc::min {*}$values]]}
        range {
            set low [tcl::mathfunc::min {*}$values]
            set high [tcl::mathfunc::max {*}$values]
            if {[format $format $low] eq [format $format $high]} {
                return [format $format $low]
            }
            return "[format $format $low] to [format $format $high]"
        }
    }
    record::fail "unknown summary $how"
}

proc table {run title rows} {
    global corners
    set lines [list ".. list-table:: $title" "   :header-rows: 1" "" "   * - figure" "     - limit"]
    foreach corner $corners {
        lappend lines "     - $corner"
    }
    foreach {label limit bench name how digits} $rows {
        lappend lines "   * - $label" "     - $limit"
        foreach corner $corners {
            lappend lines "     - [cell [value $run $bench $corner $name] $how $digits]"
        }
    }
    return [join $lines \n]
}

# benches with no corners run once, in the folder of the typical corner
proc single {run title rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" "" "   * - figure" "     - limit" "     - value"]
    foreach {label limit bench name digits} $rows {
        lappend lines "   * - $label" "     - $limit" "     - [cell [value $run $bench tt $name] max $digits]"
    }
    return [join $lines \n]
}

record::run signoff_tables {
    set options [record::options $argv {} {run out date}]
    set run [dict get $options run]
    if {![file isfile [file join $run report.json]]} {
        record::fail "no report.json in $run: the sign-off run did not finish"
    }

    set amplifier {
        "0.1% settling, 0.45 V to 0.85 V (ns)"  "at most 100"          settle   settle_ns          max   1
        "0.1% settling, 0.85 V to 0.45 V (ns)"  ""                     settle   settle_fall_ns     max   1
        "overshoot, rising step (%)"            ""                     settle   overshoot_pct      max   2
        "overshoot, falling step (%)"           ""                     settle   overshoot_fall_pct max   2
        "phase margin at β = 1/3 (°)"           "at least 55"          loop     pm_deg             min   1
        "gain margin (dB)"                      ""                     loop     gm_db              min   1
        "loop crossover (MHz)"                  ""                     loop     fc_mhz             max   1
        "open-loop DC gain at VOUT = VCM (dB)"  "at least 60"          openloop a0_db              min   1
        "open-loop DC gain at VOUT = 0.45 V (dB)" "at least 60 (own)"  openloop a0_low_db          min   1
        "open-loop DC gain at VOUT = 0.85 V (dB)" "at least 60 (own)"  openloop a0_high_db         min   1
        "first stage gain (dB)"                 ""                     openloop stage1_db          min   1
        "second stage gain (dB)"                ""                     openloop stage2_db          min   1
        "GB (MHz)"                              ""                     openloop gb_mhz             min   1
        "second pole (MHz)"                     ""                     openloop p2_mhz             min   0
        "output noise, 1 kHz to 1 GHz (mV rms)" "at most 0.4"          noise    out_rms_mv         max   3
        "PSRR at 1 MHz (dB)"                    "at least 40, stretch" psrr     psrr_1mhz_db       min   1
        "PSRR at 1 kHz (dB)"                    ""                     psrr     psrr_1khz_db       min   1
        "IBIAS pin voltage (V)"                 ""                     psrr     ibias_v            max   3
        "VSG of the bias mirror's MP1 (V)"      ""                     psrr     mp1_vsg_v          range 3
        "VSD of the bias mirror's MP2 (V)"      ""                     psrr     mp2_vsd_v          range 3
        "supply current, calibration idle (mA)" "at most 0.6 (tt)"     whole    idd_ma             max   3
        "whole circuit, 0.1% settling (ns)"     "at most 100"          whole    settle_ns          max   1
    }
    set recovery {
        "overload, worst return to 0.1% (ns)"           "at most 100 (own)" overload recovery_ns             max 1
        "low rail to 0.45 V (ns)"                       ""                  overload recovery_low_to_045_ns  max 1
        "high rail to 0.85 V (ns)"                      ""                  overload recovery_high_to_085_ns max 1
        "low rail to 0.85 V (ns)"                       ""                  overload recovery_low_to_085_ns  max 1
        "high rail to 0.45 V (ns)"                      ""                  overload recovery_high_to_045_ns max 1
        "largest VBN excursion during overload (mV)"    ""                  overload vbn_kick_mv             max 1
        "largest VBC excursion during overload (mV)"    ""                  overload vbc_kick_mv             max 0
        "kickback, worst to 0.1% (ns)"                  "at most 100 (own)" kickback settle_ns               max 1
        "kickback, array from 0 V (ns)"                 ""                  kickback kick_low_ns             max 1
        "kickback, array from VDD (ns)"                 ""                  kickback kick_high_ns            max 1
        "M7C, lowest VDS − VDSAT on the falling step (mV)" "above 0 (own)"  settle   m7c_fall_margin_mv      min 1
        "VBC rise on the falling step (mV)"             ""                  settle   vbc_rise_mv             max 1
    }
    set headroom {}
    foreach {device where} {m5 "" m1 "" m2 "" m3 "" m4 "" m6 "" m7c "" m7 ""
                            m6_low ", VOUT = 0.45 V" m7c_low ", VOUT = 0.45 V" m7_low ", VOUT = 0.45 V"
                            m6_high ", VOUT = 0.85 V" m7c_high ", VOUT = 0.85 V" m7_high ", VOUT = 0.85 V"} {
        set name [string toupper [lindex [split $device _] 0]]
        lappend headroom "$name$where" "at least 50 (own)" openloop vds_margin_${device}_mv min 0
    }
    set noise {
        "RIN and RF"              share_resistors_pct
        "calibration switches"    share_calsw_pct
        "bias"                    share_bias_pct
        "sampling switch"         share_load_pct
        "core and the rest"       share_core_pct
    }
    set shares {}
    foreach {label name} $noise {
        lappend shares $label "" noise $name max 1
    }
    set calibration {
        "done time after EN, worst (µs)"                "at most 20"   cal done_us          max   3
        "offset at VIN after calibration, worst (mV)"   "at most 1.5"  cal offset_mv        max   3
        "signed offset at VIN after calibration (mV)"   ""             cal offset_signed_mv range 3
        "offset after calibration in steps (LSB)"       ""             cal offset_lsb       range 2
        "trim step at VIN, code 32 to 33 (mV)"          ""             cal dac_step_mv      range 3
        "offset at VIN before trim, largest (mV)"       "printed only" cal offset_before_mv max   3
        "final code"                                    ""             cal code             range 0
        "VOUT recovery after DONE, worst (ns)"          ""             cal recovery_ns      max   1
    }

    set power {
        "VDD current 2 µs after PD, in a search (µA)"     "at most 1 (own)"    pd        idd_pd_ua             max   3
        "VDD current 2 µs after PD, FSM frozen (µA)"      "at most 1 (own)"    pd_search idd_pd_ua             max   3
        "IBIAS source's current 2 µs after PD (µA)"       "at most 0.1 (own)"  pd        ibias_pd_ua           max   g
        "CAL high at the blocks after PD (ns)"            "at most 20 (own)"   pd        cal_gate_ns           max   2
        "PRESET high at the core after PD (ns)"           "at most 20 (own)"   pd        preset_gate_ns        max   2
        "wake-up to 0.1%, code 111111 (ns)"               "at most 1000 (own)" wake      wake_ns               max   1
        "wake-up with IBIAS 10% low (ns)"                 "printed only"       wake      wake_low_ibias_ns     max   1
        "wake-up after a 20 ns PD pulse (ns)"             ""                   wake      pulse_wake_ns         max   1
        "lowest VOUT after the 20 ns pulse (V)"           ""                   wake      pulse_vout_min_v      min   3
        "offset at VIN after the wake-up, worst (mV)"     "at most 1.5 (own)"  cal       offset_wake_mv        max   3
        "offset change across power-down, worst (mV)"     "at most 0.1 (own)"  cal       offset_wake_change_mv max   3
        "interrupted search, code against whole search"   "0 (own)"            pd_search code_change           max   0
        "interrupted search, final code"                  ""                   pd_search code_interrupted      range 0
        "interrupted search, DONE at the end"             "1 (own)"            pd_search done_after_wake       min   0
    }

    set model {
        "A0, loaded by RF (dB)"                          ""                 model a0_db                  min   1
        "GB, where the loop gain is an integrator (MHz)" ""                 model gb_mhz                 min   1
        "second pole, from the phase at fc (MHz)"        ""                 model p2_mhz                 min   1
        "transistors' loop crossover fc (MHz)"           ""                 model loop_fc_mhz            min   1
        "transistors' phase margin (°)"                  ""                 model loop_pm_deg            min   1
        "model's loop crossover (MHz)"                   ""                 model model_fc_mhz           min   1
        "model's phase margin (°)"                       ""                 model model_pm_deg           min   1
        "slew rate, rising (V/µs)"                       ""                 model slew_rise_v_per_us     min   1
        "slew rate, falling (V/µs)"                      ""                 model slew_fall_v_per_us     min   1
        "offset at VIN, code 32 (mV)"                    ""                 model offset_mv              range 3
        "DAC step at VIN (mV)"                           ""                 model dac_step_mv            range 3
        "trim sign"                                      ""                 model trim_sign              range 0
        "half-step unit at VIN (mV)"                     ""                 model half_step_mv           range 3
        "decision bias at VIN (mV)"                      ""                 model decision_bias_mv       range 3
        "settling of the settle step, transistors (ns)"  ""                 model transistor_settle_ns   max   1
        "settling of the same step, model (ns)"          ""                 model model_settle_ns        max   1
        "model against transistors (%)"                  "at most 15 (tt)"  model settle_error_pct       max   1
        "random steps carried"                           "at least 10000"   model random_steps           min   0
        "worst settling of the random steps, model (ns)" ""                 model random_worst_settle_ns max   1
        "offsets in the calibration sweep"               ""                 model sweep_points           min   0
        "worst residual of the calibration sweep (mV)"   "at most 1.5"      model cal_residual_mv        max   3
    }

    set logic {
        "failed checks of the FSM bench"             "at most 0"      fsm   failures          0
        "checks made by the FSM bench"               ""               fsm   checks            0
        "outputs unknown after reset"                "at most 0"      reset unknown_outputs   0
        "output bits sampled by the reset test"      ""               reset output_samples    0
        "routing and antenna violations"             "at most 0"      flow  route_violations  0
        "worst slack, slow corner (ns)"              "at least 0"     flow  slack_slow_ns     3
        "worst slack, fast corner (ns)"              "at least 0"     flow  slack_fast_ns     3
        "setup slack, slow corner (ns)"              ""               flow  setup_slow_ns     2
        "hold slack, slow corner (ns)"               ""               flow  hold_slow_ns      3
        "setup slack, fast corner (ns)"              ""               flow  setup_fast_ns     2
        "hold slack, fast corner (ns)"               ""               flow  hold_fast_ns      3
        "standard cells"                             ""               flow  cells             0
        "cell area (µm²)"                            ""               flow  cell_area_um2     1
        "die area (µm²)"                             ""               flow  die_area_um2      0
    }

    set text ".. Generated by scripts/signoff_tables.tcl from the sign-off run of [dict get $options date] in $run. Do not edit.\n\n"
    append text [table $run Amplifier $amplifier] \n\n
    append text [table $run "Overload, kickback and the output cascode" $recovery] \n\n
    append text [table $run "VDS − VDSAT with the loop closed (mV)" $headroom] \n\n
    append text [table $run "Shares of the output noise power (%)" $shares] \n\n
    append text [table $run "Calibration, 8 fixed-seed samples a corner" $calibration] \n\n
    append text [table $run "Power-down, IBIAS and the logic on their own supplies" $power] \n\n
    append text [table $run "Real-number model, parameters and results" $model] \n\n
    append text [single $run "Calibration logic" $logic] \n

    set channel [open [dict get $options out] w]
    puts -nonewline $channel $text
    close $channel
    record::emit tables [dict get $options out] %s
}
