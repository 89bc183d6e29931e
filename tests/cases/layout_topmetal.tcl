load layout_topmetal -silent

box 0um -30um 1um -29um
paint ptap
box 2um -30um 3um -29um
paint ndiff

# TopMetal2 5.5 um wide, neighbour 5.2 um above over 60 um
box 0um 0um 60um 5.5um
paint metal7
box 0um 10.7um 60um 12.7um
paint metal7

# TopMetal2 5.5 um wide, neighbour 4 um below over 45 um
box 0um -20.5um 45um -15um
paint metal7
box 0um -26.5um 45um -24.5um
paint metal7

# TopMetal2 exactly 5 um wide, neighbour 3 um above over 60 um
box 100um 0um 160um 5um
paint metal7
box 100um 8um 160um 10um
paint metal7

# TopMetal1 lines 6 um wide, 0.5 um apart
box 0um 30um 60um 36um
paint metal6
box 0um 36.5um 60um 42.5um
paint metal6

save layout_topmetal
