load layout_m1_close -silent

box 0um -10um 1um -9um
paint ptap
box 2um -10um 3um -9um
paint ndiff

# upright wide line, neighbour 0.21 um to its left
box 0um 0um 0.5um 10um
paint metal1
box -0.41um 0um -0.21um 10um
paint metal1

save layout_m1_close
