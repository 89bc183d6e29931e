proc flow {drc antennas slack {metrics flow_metrics.json}} {
    global cases
    return [meas flow --drc [file join $cases $drc] --antennas [file join $cases $antennas] \
                --slack [file join $cases $slack] --metrics [file join $cases $metrics]]
}

# clean routing
set result [flow flow_empty.rpt flow_empty.rpt flow_slack.rpt]
check_names flow.clean.output $result {drc_violations antenna_nets route_violations
    setup_slow_ns hold_slow_ns slack_slow_ns setup_fast_ns hold_fast_ns slack_fast_ns
    cells cell_area_um2 core_area_um2 die_area_um2}
check_figure flow.clean.route_violations $result route_violations 0 0

# worst group of each corner, with removal counted as hold
check_figure flow.setup_slow $result setup_slow_ns 199.304 1e-9
check_figure flow.hold_slow $result hold_slow_ns 0.3 1e-9
check_figure flow.slack_slow $result slack_slow_ns 0.3 1e-9
check_figure flow.setup_fast $result setup_fast_ns 199.727 1e-9
check_figure flow.hold_fast $result hold_fast_ns -0.042 1e-9
check_figure flow.slack_fast $result slack_fast_ns -0.042 1e-9

# standard cells only, where the metrics also hold the count with fillers under the same key
check_figure flow.cells $result cells 127 0
check_figure flow.cell_area $result cell_area_um2 2117.4 1e-9
check_figure flow.die_area $result die_area_um2 10000 0

# violations of both kinds add up
set result [flow flow_drc_three.rpt flow_antennas_two.log flow_slack.rpt]
check_figure flow.drc.three $result drc_violations 3 0
check_figure flow.antennas.two $result antenna_nets 2 0
check_figure flow.route_violations.sum $result route_violations 5 0

# refusals
check_fails flow.missing_drc [flow flow_nothing.rpt flow_empty.rpt flow_slack.rpt] {no report}
check_fails flow.missing_slack [flow flow_empty.rpt flow_empty.rpt flow_nothing.rpt] {no report}
check_fails flow.drc_garbled [flow flow_drc_garbled.rpt flow_empty.rpt flow_slack.rpt] {line 4: unexpected}
check_fails flow.antennas_orphan [flow flow_empty.rpt flow_antennas_orphan.log flow_slack.rpt] {line 1: unexpected}
check_fails flow.slack_missing_corner [flow flow_empty.rpt flow_empty.rpt flow_slack_no_fast_min.rpt] \
    {no min-delay slack for corner fast}
check_fails flow.slack_twice [flow flow_empty.rpt flow_empty.rpt flow_slack_twice.rpt] {appears twice}
check_fails flow.slack_garbled [flow flow_empty.rpt flow_empty.rpt flow_slack_garbled.rpt] \
    {line 23: unexpected 'No paths found.'}
check_fails flow.metrics_missing [flow flow_empty.rpt flow_empty.rpt flow_slack.rpt flow_metrics_no_stdcell.json] \
    {0 values of finish__design__instance__count__stdcell}
