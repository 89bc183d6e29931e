load layout_mim -silent

box 0um -10um 1um -9um
paint ptap
box 2um -10um 3um -9um
paint ndiff

# MiM plate 12 um square, Metal5 line 0.5 um to its right over 12 um
box 0um 0um 12um 12um
paint mimcap
box 12.5um 0um 12.9um 12um
paint metal5

save layout_mim
