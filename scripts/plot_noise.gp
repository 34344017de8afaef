# plot_noise.gp -- doc/noise_spectrum.png: the integrator's noise referred to SUM as a current,
# from the noise bench's .noise run (noise.dat in its run folder: frequency, onoise, inoise, ...),
# the schematic blocks integrating at full scale. The noise row is an estimate from this
# spectrum (benches/noise.tcl): ngspice has no periodic noise analysis.
# Run: gnuplot -e "data='PATH/noise.dat'; corner='NAME'" scripts/plot_noise.gp
if (!exists("data")) data = 'noise.dat'
if (!exists("corner")) corner = ''
set terminal pngcairo size 640,360 font ",10" noenhanced
set output 'doc/noise_spectrum.png'
set title "dewcim noise at SUM, full-scale integration\n(.noise, schematic, ".corner.")"
set logscale xy
set grid
set xlabel "frequency (Hz)"
set ylabel "current noise at SUM (A/sqrt(Hz))"
set format y "%.0e"
set format x "%.0e"
set key off
plot data every ::1 using 1:3 with lines lw 2
