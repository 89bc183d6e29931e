load layout_lu_near -silent

# tie
box 0um 0um 1um 1um
paint ptap

# source/drain strip ending in a contact 19.9 um from the tie
box 10um 0um 20.5um 1um
paint ndiff
box 20.5um 0um 20.9um 1um
paint ndiffc

save layout_lu_near
