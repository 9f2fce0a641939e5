# Datasheet curves
#   gnuplot doc/plots.gp   (from the repository root): doc/read-access.png, doc/write-time.png
# The lines are the timed model's (doc/model-curves.txt, make model-curves); the points are
# the transistors' (doc/datasheet-points.txt, the sign-off run of 2026-12-20).

set terminal pngcairo size 640,420 font ",10"
set grid
set key top right
set xlabel "VDD (V)"
set xrange [0.72:1.35]

# read access
set output "doc/read-access.png"
set ylabel "read access, RR+ to RA+ (ns)"
set logscale y
plot "doc/model-curves.txt" using 1:2 with lines lw 2 title "model tt", \
     "" using 1:3 with lines lw 2 title "model ss", \
     "" using 1:4 with lines lw 2 title "model ff", \
     "" using 1:5 with lines lw 2 title "model sf", \
     "" using 1:6 with lines lw 2 title "model fs", \
     "doc/datasheet-points.txt" using 1:3 with points pt 7 ps 1.2 lc rgb "black" title "transistors"

# write time
set output "doc/write-time.png"
set ylabel "write, WR+ to WA+ (ns)"
plot "doc/model-curves.txt" using 1:7 with lines lw 2 title "model tt", \
     "" using 1:8 with lines lw 2 title "model ss", \
     "" using 1:9 with lines lw 2 title "model ff", \
     "" using 1:10 with lines lw 2 title "model sf", \
     "" using 1:11 with lines lw 2 title "model fs", \
     "doc/datasheet-points.txt" using 1:($4) with points pt 7 ps 1.2 lc rgb "black" title "transistors"
