set root [file dirname [file dirname [file normalize [info script]]]]
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

proc fail {message} {
    return -code error -errorcode {MODEL BENCH} $message
}

proc environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set (the bench runs under signoff)"
    }
    return $env($name)
}

# figures go out as they are measured, so each one sits beside the run that made it
proc emit {name value {form %.6g}} {
    if {$form eq "%d"} {
        set value [expr {round($value)}]
    }
    puts [format "%s = $form" $name $value]
    flush stdout
}

# a deck of benches/ with the corner's header and netlist after its title line
proc spice {deck run {changes {}}} {
    global root directory header netlist
    set channel [open [file join $root benches $deck.sp]]
    set text [read $channel]
    close $channel
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            fail "benches/$deck.sp has no line '$from' to change"
        }
    }
    set text [string map $changes $text]
    set title [string range $text 0 [string first \n $text]]
    set body [string range $text [string length $title] end]

    set path [file join $directory $run.sp]
    set channel [open $path w]
    puts -nonewline $channel $title
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts -nonewline $channel $body
    close $channel

    # records are written to the working directory
    set log [file join $directory $run.log]
    set here [pwd]
    cd $directory
    set failed [catch {exec ngspice -b $path >& $log < /dev/null} message]
    cd $here
    if {$failed} {
        fail "ngspice failed on $run.sp: $message (see $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    # ngspice exits with 0 after most errors, and a failed measure keeps its old value
    foreach pattern {{(?i)\merror\M} {(?i)measure.*failed} {(?i)timestep too small} {(?i)simulation interrupted}} {
        if {[regexp -line $pattern $text line]} {
            fail "$run.sp: '$line' (see $log)"
        }
    }
    return $text
}

proc value {text name source} {
    global number
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*($number)" $text]
    if {$found eq ""} {
        fail "no $name in the output of $source"
    }
    return [scan [lindex $found end] %g]
}

proc model {arguments} {
    global binary directory parameters
    set command [list $binary {*}$parameters {*}$arguments]
    if {[catch {exec {*}$command < /dev/null 2>@1} text]} {
        fail "the model failed: $text"
    }
    return $text
}

proc settle {path} {
    global root start stop
    set command [list tclsh [file join $root meas settle.tcl] --file $path --signal v(vout) \
        --start $start --end $stop --name settle_ns --overshoot overshoot_pct]
    if {[catch {exec {*}$command 2>@1} text]} {
        fail "settling of $path: $text"
    }
    return [value $text settle_ns settle]
}

proc bench {} {
    global root directory header netlist binary parameters start stop
    set directory [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]
    set binary [file join $root build model majortrim_model]
    if {![file executable $binary]} {
        fail "no model at $binary (make all builds it)"
    }
    set start 100e-9
    set stop 600e-9

    # dc gain, slew rate and half-step unit
    set text [spice model_open open]
    foreach name {a0_db half_step_mv slew_rise_v_per_us slew_fall_v_per_us} {
        set $name [value $text $name open]
    }

    # loop gain
    set text [spice loop loop]
    set pm_deg [value $text pm_deg loop]
    set fc_hz [expr {1e6 * [value $text fc_mhz loop]}]
    set gb_hz [expr {3e6 * [value $text beta_gb_mhz loop]}]

    # gb is read where the loop gain is still an integrator, and p2 gives the two-pole loop the
    # transistors' phase at their crossover. the nulling zero lifts the loop gain near fc, so a
    # two-pole loop fitted to fc and the phase margin alone takes a gb about 10% high and settles
    # with an undershoot that the transistors do not have.
    set command [list tclsh [file join $root meas two_pole.tcl] --a0-db $a0_db \
        --gb-mhz [expr {1e-6 * $gb_hz}] --fc-mhz [expr {1e-6 * $fc_hz}] --pm-deg $pm_deg]
    if {[catch {exec {*}$command 2>@1} text]} {
        fail "two-pole loop: $text"
    }
    set p2_hz [expr {1e6 * [value $text p2_mhz two_pole]}]
    set model_fc_mhz [value $text model_fc_mhz two_pole]
    set model_pm_deg [value $text model_pm_deg two_pole]

    # residual offset and trim step
    set text [spice model_trim trim]
    set offset_mv [value $text offset_mv trim]
    set dac_step_mv [value $text dac_step_mv trim]
    if {abs($dac_step_mv) < 1e-3} {
        fail [format "the trim step of %.3g mV has no sign" $dac_step_mv]
    }
    set trim_sign [expr {$dac_step_mv < 0 ? -1 : 1}]

    # decision point: the source at gp, referred to vin, at which det flips
    # a positive source acts as a positive offset, so det is low at the low end
    set low -2e-3
    set high 2e-3
    set trials 0
    foreach end {low high} expected {0 1} {
        set text [spice model_decision decision[incr trials] [list {.param vos=0} ".param vos=[set $end]"]]
        set level [value $text det_level decision$trials]
        if {($level > $vdd / 2) != $expected} {
            fail [format "det does not flip between %.1f mV and %.1f mV at gp" [expr {1e3 * $low}] [expr {1e3 * $high}]]
        }
    }
    while {1.5e3 * ($high - $low) > abs($dac_step_mv) / 16.0} {
        set middle [expr {($low + $high) / 2.0}]
        set text [spice model_decision decision[incr trials] [list {.param vos=0} ".param vos=$middle"]]
        if {[value $text det_level decision$trials] > $vdd / 2} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set flip_mv [expr {1.5e3 * ($low + $high) / 2.0}]
    set decision_bias_mv [expr {-$offset_mv - $flip_mv - $half_step_mv}]

    emit a0_db $a0_db
    emit gb_mhz [expr {1e-6 * $gb_hz}]
    emit loop_pm_deg $pm_deg
    emit loop_fc_mhz [expr {1e-6 * $fc_hz}]
    emit p2_mhz [expr {1e-6 * $p2_hz}]
    emit model_fc_mhz $model_fc_mhz
    emit model_pm_deg $model_pm_deg
    emit slew_rise_v_per_us $slew_rise_v_per_us
    emit slew_fall_v_per_us $slew_fall_v_per_us
    emit offset_mv $offset_mv
    emit dac_step_mv $dac_step_mv
    emit trim_sign $trim_sign %d
    emit half_step_mv $half_step_mv
    emit decision_flip_mv $flip_mv
    emit decision_trials $trials %d
    emit decision_bias_mv $decision_bias_mv

    set parameters [list +a0_db=$a0_db +gb_hz=$gb_hz +p2_hz=$p2_hz \
        +slew_rise_v_per_us=$slew_rise_v_per_us +slew_fall_v_per_us=$slew_fall_v_per_us \
        +dac_step_mv=$dac_step_mv +half_step_mv=$half_step_mv +decision_bias_mv=$decision_bias_mv \
        +offset_mv=$offset_mv +vcm=0.65 +vdd=$vdd]

    # the settle bench's step on transistors and on the model
    spice model_step step
    set transistors [settle [file join $directory model_step.dat]]
    set text [model [list +mode=step +record=[file join $directory amp_step.dat] \
        +start_ns=[expr {1e9 * $start}] +stop_ns=[expr {1e9 * $stop}]]]
    set amp [settle [file join $directory amp_step.dat]]
    emit transistor_settle_ns $transistors
    emit model_settle_ns $amp

    # the random steps are settled inside the model by the same rule, checked here on this step
    set own [value $text step_settle_ns step]
    emit model_rule_settle_ns $own
    if {abs($own - $amp) > 0.05} {
        fail [format "the model's settling rule gives %.3f ns where meas/settle.tcl gives %.3f ns" $own $amp]
    }
    emit settle_error_pct [expr {100.0 * abs($amp - $transistors) / $transistors}]

    # random steps, seed fixed
    set text [model {+mode=random +steps=10000 +seed=1 +window_ns=500}]
    emit random_steps [value $text random_steps random] %d
    emit random_unsettled [value $text random_unsettled random] %d
    emit random_worst_settle_ns [value $text random_worst_settle_ns random]

    # calibration over the swept offset
    set text [model {+mode=sweep}]
    set failures [value $text sweep_failures sweep]
    if {$failures > 0} {
        fail "DONE never rose at $failures points of the sweep"
    }
    emit sweep_points [value $text sweep_points sweep] %d
    emit sweep_worst_offset_mv [value $text sweep_worst_offset_mv sweep]
    emit sweep_worst_code [value $text sweep_worst_code sweep] %d
    emit cal_residual_mv [value $text cal_residual_mv sweep]
}

if {[catch bench message options]} {
    if {[lindex [dict get $options -errorcode] 0] eq "MODEL"} {
        puts stderr "model bench: $message"
    } else {
        puts stderr "model bench: internal error: [dict get $options -errorinfo]"
    }
    exit 1
}
