# Datasheet curves
#   gnuplot doc/plots.gp   (from the repository root): the four pictures in doc/
#   gnuplot -e "out='build/plots'" doc/plots.gp   the same pictures elsewhere (make plots)
# Read access and write time: the lines are the timed model's (doc/model-curves.txt, make
# model-curves), the points the transistors' (doc/datasheet-points.txt, the sign-off run of
# 2026-12-21). Write energy and wake time: the transistors at tt 27 C against the supply
# (doc/datasheet-supply.txt).

if (!exists("out")) out = "doc"

set terminal pngcairo size 640,420 font ",10"
set grid
set key top right
set xlabel "VDD (V)"
set xrange [0.72:1.35]
set datafile missing "-"

# read access
set output out."/read-access.png"
set ylabel "read access, RR+ to RA+ (ns)"
set logscale y
plot "doc/model-curves.txt" using 1:2 with lines lw 2 title "model tt", \
     "" using 1:3 with lines lw 2 title "model ss", \
     "" using 1:4 with lines lw 2 title "model ff", \
     "" using 1:5 with lines lw 2 title "model sf", \
     "" using 1:6 with lines lw 2 title "model fs", \
     "doc/datasheet-points.txt" using 1:3 with points pt 7 ps 1.2 lc rgb "black" title "transistors"

# write time
set output out."/write-time.png"
set ylabel "write, WR+ to WA+ (ns)"
plot "doc/model-curves.txt" using 1:7 with lines lw 2 title "model tt", \
     "" using 1:8 with lines lw 2 title "model ss", \
     "" using 1:9 with lines lw 2 title "model ff", \
     "" using 1:10 with lines lw 2 title "model sf", \
     "" using 1:11 with lines lw 2 title "model fs", \
     "doc/datasheet-points.txt" using 1:($4) with points pt 7 ps 1.2 lc rgb "black" title "transistors"

# write energy
unset logscale y
set output out."/write-energy.png"
set ylabel "write energy, all 16 bits flipping (pJ)"
set key top left
set yrange [0:*]
# a charge of C VDD per write: C fitted to the 27 C points
set fit quiet
set fit logfile "/dev/null"
c = 3.0
e(v) = c * v**2
fit e(x) "doc/datasheet-supply.txt" using 1:($2 == 27 ? $3 : NaN) via c
plot "doc/datasheet-supply.txt" using 1:($2 == 27 ? $3 : NaN) with points pt 7 ps 1.2 title "transistors, tt 27 C", \
     "" using 1:($2 != 27 ? $3 : NaN) with points pt 6 ps 1.4 title "transistors, tt 0 and 70 C", \
     e(x) with lines lw 2 title sprintf("%.2f pF x VDD^2", c), \
     4 with lines dt 2 lc rgb "black" title "limit at 1.2 V"

# wake time
set output out."/wake-time.png"
set ylabel "wake-up, PD- to READY+ (ns)"
set yrange [0:450]
plot "doc/datasheet-supply.txt" using 1:($2 == 27 ? $4 : NaN) with linespoints pt 7 lw 2 title "transistors, tt 27 C", \
     400 with lines dt 2 lc rgb "black" title "limit at 1.08 V"
