load layout_no_tie -silent

box 0um 0um 4um 1um
paint ndiff

# a p tap, but inside an NWell
box 10um 0um 11um 1um
paint ptap
box 8um -2um 13um 3um
paint nwell

save layout_no_tie
