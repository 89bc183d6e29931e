# known two-pole loops, fc and pm from a bisection on the analytic loop gain at 1e-9
set result [meas two_pole --a0-db 60 --fc-mhz 27.871731828 --pm-deg 68.474167265]
check_names two_pole.output $result {gb_mhz p2_mhz}
check_figure two_pole.gb $result gb_mhz 90.0 0.01
check_figure two_pole.p2 $result p2_mhz 70.0 0.01

# far second pole, low gain
set result [meas two_pole --a0-db 54 --fc-mhz 26.436235479 --pm-deg 82.816172526]
check_figure two_pole.far.gb $result gb_mhz 80.0 0.01
check_figure two_pole.far.p2 $result p2_mhz 200.0 0.1

# second pole close above the crossover
set result [meas two_pole --a0-db 50 --fc-mhz 18.202750398 --pm-deg 66.128402881]
check_figure two_pole.near.gb $result gb_mhz 60.0 0.01
check_figure two_pole.near.p2 $result p2_mhz 40.0 0.01

set result [meas two_pole --a0-db 60 --fc-mhz 39.250572625 --pm-deg 60.851048009 --beta 0.5]
check_figure two_pole.beta.gb $result gb_mhz 90.0 0.01
check_figure two_pole.beta.p2 $result p2_mhz 70.0 0.01

# no second pole fits, or no crossover, or bad input
check_fails two_pole.no_lag [meas two_pole --a0-db 60 --fc-mhz 27.87 --pm-deg 95] {second pole}
check_fails two_pole.no_gain [meas two_pole --a0-db 5 --fc-mhz 27.87 --pm-deg 60] {never crosses}
check_fails two_pole.garbled [meas two_pole --a0-db sixty --fc-mhz 27.87 --pm-deg 60] {not a number}
check_fails two_pole.missing [meas two_pole --a0-db 60 --fc-mhz 27.87] {required}
