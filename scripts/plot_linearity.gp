# plot_linearity.gp -- doc/transfer_inl.png: the model's transfer curve and INL at each corner,
# from build/linearity/CORNER.dat (scripts/linearity.tcl, make linearity).
# Run: gnuplot -e "dir='build/linearity'" scripts/plot_linearity.gp
if (!exists("dir")) dir = 'build/linearity'
set terminal pngcairo size 900,360 font ",10" noenhanced
set output 'doc/transfer_inl.png'
set multiplot layout 1,2 title "dewcim transfer from the model (make linearity), mean code over random patterns"
corners = "tt ss_cold ff_hot sf fs"
set key left top
set grid
set xlabel "k = popcount(W & A)"
set ylabel "code (count)"
set xrange [0:16]
set yrange [0:66]
plot for [c in corners] dir.'/'.c.'.dat' using 1:2 with linespoints pt 7 ps 0.5 title c, \
     4*x with lines dt 2 lc rgb "black" title "4k"
set ylabel "INL (count)"
set yrange [-1:1]
set key right top
plot for [c in corners] dir.'/'.c.'.dat' using 1:3 with linespoints pt 7 ps 0.5 title c
unset multiplot
