load layout_m1_run -silent

box 0um -10um 1um -9um
paint ptap
box 2um -10um 3um -9um
paint ndiff

# upright wide line, stub 0.19 um to its right over 1.005 um, long neighbour 0.25 um to its left
box 0um 0um 0.5um 10um
paint metal1
box 0.69um 2um 0.89um 3.005um
paint metal1
box -0.45um 0um -0.25um 10um
paint metal1

save layout_m1_run
