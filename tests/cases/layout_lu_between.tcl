load layout_lu_between -silent

# ties at both ends
box 0um 0um 1um 1um
paint ptap
box 40um 0um 41um 1um
paint ptap

# strip above them, farthest at its middle
box 2um 5um 39um 6um
paint ndiff

save layout_lu_between
