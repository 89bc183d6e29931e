set terminal pngcairo size 640,420 font "Sans,9"
set output "doc/model_tt.png"

set multiplot layout 2,1
set grid
set key bottom right
set ylabel "VOUT (V)"
set format x ""
set lmargin 10
plot "doc/model_tt.txt" using 1:2 with lines lw 1.5 lc rgb "#1f4e99" title "transistors",  "doc/model_tt.txt" using 1:4 with lines lw 1.5 dt 2 lc rgb "#a03020" title "model"
set key top right
set ylabel "error (% of step)"
set xlabel "time after the step (ns)"
set format x "%g"
set yrange [-1:1]
plot "doc/model_tt.txt" using 1:3 with lines lw 1.5 lc rgb "#1f4e99" notitle,  "doc/model_tt.txt" using 1:5 with lines lw 1.5 dt 2 lc rgb "#a03020" notitle,  0.1 with lines lc rgb "#808080" notitle, -0.1 with lines lc rgb "#808080" notitle
unset multiplot

