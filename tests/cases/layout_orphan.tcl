load layout_orphan_part -silent
box 0um 0um 1um 1um
paint ptap

load layout_orphan -silent
box 2um 0um 3um 1um
paint ndiff
box 0um 0um 0um 0um
getcell layout_orphan_part

# the part is never saved
save layout_orphan
