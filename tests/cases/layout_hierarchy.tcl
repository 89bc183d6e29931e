load layout_hierarchy_part -silent
box 0um 0um 4um 1um
paint ndiff
box 0um 2um 6um 2.5um
paint metal1
save layout_hierarchy_part

load layout_hierarchy -silent
box 0um 0um 1um 1um
paint ptap

# turned a quarter: diffusion at x 11..12, y 2..6, Metal1 at x 13..13.5, y 0..6
box 11um 0um 11um 0um
getcell layout_hierarchy_part
rotate 90
box 13.74um 0um 13.94um 6um
paint metal1

# flipped: diffusion at x -18..-14, y 0..1, Metal1 at x -20..-14, y 2..2.5
box -20um 0um -20um 0um
getcell layout_hierarchy_part
sideways
box -20um 2.76um -14um 2.96um
paint metal1

save layout_hierarchy
