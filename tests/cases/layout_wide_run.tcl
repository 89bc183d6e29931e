load layout_wide_run -silent

box 0um -10um 1um -9um
paint ptap
box 2um -10um 3um -9um
paint ndiff

# Metal5: 10.5 um wide, neighbour 0.62 um above over 12 um
box 0um 0um 12um 10.5um
paint metal5
box 0um 11.12um 12um 11.32um
paint metal5

# Metal3: 10.5 um wide, neighbour 0.5 um above over 9 um
box 0um 0um 12um 10.5um
paint metal3
box 0um 11um 9um 11.2um
paint metal3

# Metal4: exactly 10 um wide, neighbour 0.5 um above over 12 um
box 0um 0um 12um 10um
paint metal4
box 0um 10.5um 12um 10.7um
paint metal4

# Metal1: 10.5 um wide with a neighbour 0.55 um above over 12 um, the same with one 0.45 um
# above over 9 um, and a 0.5 um line with one 0.3 um above
box 0um 0um 12um 10.5um
paint metal1
box 0um 11.05um 12um 11.25um
paint metal1
box 40um 0um 52um 10.5um
paint metal1
box 40um 10.95um 49um 11.15um
paint metal1
box 20um 0um 30um 0.5um
paint metal1
box 20um 0.8um 30um 1um
paint metal1

save layout_wide_run
