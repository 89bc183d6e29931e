load layout_m1_threshold -silent

box 0um -10um 1um -9um
paint ptap
box 2um -10um 3um -9um
paint ndiff

# line 0.305 um wide, neighbour 0.2 um below
box 0um 0um 10um 0.305um
paint metal1
box 0um -0.4um 10um -0.2um
paint metal1

save layout_m1_threshold
