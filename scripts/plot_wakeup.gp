# plot_wakeup.gp -- doc/wakeup.png: wake-up from power-down, the zero frame and two conversions
# at typical, from the demo bench's waveforms (make demo writes demo_wave.dat in its run folder;
# the whole macro on transistors with the extracted column).
# Run: gnuplot -e "wave='PATH/demo_wave.dat'" scripts/plot_wakeup.gp
# Columns (ngspice wrdata, time before each vector): pd, VBN, PG, VOUT, VCM, READY, VALID.
if (!exists("wave")) wave = 'demo_wave.dat'
set terminal pngcairo size 900,420 font ",10" noenhanced
set output 'doc/wakeup.png'
set multiplot layout 2,1 title "dewcim wake-up at typical (make demo: transistors, extracted column)"
set grid
set xrange [0:3.6]
set lmargin 10
set ylabel "V"
set key right center
unset xlabel
set format x ""
plot wave using ($1*1e6):2 with lines title "PD", \
     wave using ($3*1e6):4 with lines title "VBN", \
     wave using ($5*1e6):6 with lines title "PG (Id line)", \
     wave using ($11*1e6):12 with lines title "READY", \
     wave using ($13*1e6):14 with lines title "VALID"
set format x "%g"
set xlabel "time (us)"
set ylabel "VOUT - VCM (mV)"
set key right bottom
plot wave using ($7*1e6):(($8-$10)*1e3) with lines lc rgb "black" title "VOUT - VCM"
unset multiplot
