load layout_m2 -silent

box 0um -10um 1um -9um
paint ptap
box 2um -10um 3um -9um
paint ndiff

# Metal2 line 0.4 um wide, half of it via2, neighbour 0.25 um above
box 0um 0um 10um 0.2um
paint metal2
box 0um 0.2um 10um 0.4um
paint via2
box 0um 0.65um 10um 0.85um
paint metal2

# Metal2 line exactly 0.39 um wide, neighbour 0.2 um above
box 20um 0um 30um 0.39um
paint metal2
box 20um 0.59um 30um 0.79um
paint metal2

# Metal1 line 0.5 um wide, neighbour 0.3 um above
box 0um -5um 10um -4.5um
paint metal1
box 0um -4.2um 10um -4um
paint metal1

save layout_m2
