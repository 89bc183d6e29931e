load layout_drc_marks -silent

box 0um -10um 1um -9um
paint ptap
box 2um -10um 3um -9um
paint ndiff

# wide line with a neighbour 0.1 um away, saved with Magic's error marks
box 0um 0um 10um 0.5um
paint metal1
box 0um 0.6um 10um 0.8um
paint metal1
drc check
drc catchup

save layout_drc_marks
