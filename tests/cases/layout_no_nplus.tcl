load layout_no_nplus -silent

box 0um 0um 1um 1um
paint ptap

# an n tap in its well
box 10um 0um 11um 1um
paint ntap
box 8um -2um 13um 3um
paint nwell

save layout_no_nplus
