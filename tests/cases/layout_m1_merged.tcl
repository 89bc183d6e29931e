load layout_m1_merged -silent

box 0um -10um 1um -9um
paint ptap
box 2um -10um 3um -9um
paint ndiff

# 0.4 um line of a Metal1 strip, a metal resistor strip and a via row, each 0.2 um or less
box 0um 0um 10um 0.2um
paint metal1
box 0um 0.2um 4um 0.4um
paint rmetal1
box 4um 0.2um 10um 0.4um
paint via1

# neighbours 0.215 um below and 0.25 um above
box 0um -0.415um 10um -0.215um
paint metal1
box 0um 0.65um 10um 0.85um
paint metal1

save layout_m1_merged
