# known two-pole loops: pm is the analytic phase margin at fc, and the crossovers come from a
# bisection on the analytic loop gain at 1e-9
set result [meas two_pole --a0-db 60 --gb-mhz 90 --fc-mhz 27.87 --pm-deg 68.475402315]
check_names two_pole.output $result {gb_mhz p2_mhz model_fc_mhz model_pm_deg}
check_figure two_pole.gb $result gb_mhz 90.0 1e-6
check_figure two_pole.p2 $result p2_mhz 70.0 0.01
check_figure two_pole.crossover $result model_fc_mhz 27.871732 0.001
check_figure two_pole.margin $result model_pm_deg 68.474167 0.001

# far second pole, low gain
set result [meas two_pole --a0-db 54 --gb-mhz 80 --fc-mhz 26.44 --pm-deg 82.815063337]
check_figure two_pole.far.p2 $result p2_mhz 200.0 0.1

# second pole close above the crossover
set result [meas two_pole --a0-db 50 --gb-mhz 60 --fc-mhz 18.2 --pm-deg 66.131756978]
check_figure two_pole.near.p2 $result p2_mhz 40.0 0.01

# the crossover read with another feedback factor
set result [meas two_pole --a0-db 60 --gb-mhz 90 --fc-mhz 39.25 --pm-deg 60.851406512 --beta 0.5]
check_figure two_pole.beta.p2 $result p2_mhz 70.0 0.01
check_figure two_pole.beta.crossover $result model_fc_mhz 39.250573 0.001

# no second pole fits, or no crossover, or bad input
check_fails two_pole.no_lag [meas two_pole --a0-db 60 --gb-mhz 90 --fc-mhz 27.87 --pm-deg 95] {second pole}
check_fails two_pole.no_gain [meas two_pole --a0-db 5 --gb-mhz 90 --fc-mhz 27.87 --pm-deg 60] {never crosses}
check_fails two_pole.no_gb [meas two_pole --a0-db 60 --gb-mhz -90 --fc-mhz 27.87 --pm-deg 60] {positive}
check_fails two_pole.garbled [meas two_pole --a0-db sixty --gb-mhz 90 --fc-mhz 27.87 --pm-deg 60] {not a number}
check_fails two_pole.missing [meas two_pole --a0-db 60 --fc-mhz 27.87 --pm-deg 60] {required}
