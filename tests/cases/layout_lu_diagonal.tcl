load layout_lu_diagonal -silent

# tie
box 0um 0um 1um 1um
paint ptap

# diffusion with a channel along its far edge, 12 um by 16 um from the tie corner
box 5um 5um 13um 16.5um
paint ndiff
box 5um 16.5um 13um 17um
paint nmos

save layout_lu_diagonal
