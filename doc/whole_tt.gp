set terminal pngcairo size 640,420 font "Sans,9"
set output "doc/whole_tt.png"

set multiplot layout 2,1
set grid
set xrange [0:*]
set autoscale xfixmax
set ylabel "VOUT (V)"
set format x ""
set lmargin 10
plot "doc/whole_tt.txt" using 1:2 with lines lw 1.5 lc rgb "#1f4e99" notitle
set ylabel "trim code"
set xlabel "time (us)"
set format x "%g"
set yrange [-2:65]
set ytics 0,16,64
plot "doc/whole_tt.txt" using 1:3 with steps lw 1.5 lc rgb "#a03020" notitle
unset multiplot

