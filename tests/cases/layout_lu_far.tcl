load layout_lu_far -silent

# tie as a substrate contact
box 0um 0um 1um 1um
paint psc

# diffusion ending 20.1 um from the tie
box 10um 0um 21.1um 1um
paint ndiff

save layout_lu_far
