load layout_m1_wide -silent

# tie and diffusion 2 um apart
box 0um -10um 1um -9um
paint ptap
box 2um -10um 3um -9um
paint ndiff

# wide line, neighbour 0.23 um above over 10 um
box 0um 0um 10um 0.5um
paint metal1
box 0um 0.73um 10um 0.93um
paint metal1

# wide line, neighbour 0.15 um above over exactly 1 um
box 20um 0um 30um 0.5um
paint metal1
box 20um 0.65um 21um 0.85um
paint metal1

# line exactly 0.3 um wide, neighbour 0.16 um above
box 40um 0um 50um 0.3um
paint metal1
box 40um 0.46um 50um 0.66um
paint metal1

# wide line, neighbour off its corner with no parallel run
box 60um 0um 70um 0.5um
paint metal1
box 70.1um 0.6um 80um 0.8um
paint metal1

save layout_m1_wide
