load layout_lu_well -silent

# tie
box 0um 0um 1um 1um
paint ptap

# strip running into an NWell at x = 10 um
box 2um 0um 30um 1um
paint ndiff
box 10um -2um 60um 60um
paint nwell

# n tap and p tap inside the well
box 50um 50um 51um 51um
paint ntap
box 11um 3um 12um 4um
paint ptap

save layout_lu_well
