# Channel plots

if (!exists("folder")) folder = "build/sim"
if (!exists("scale")) scale = 1
set terminal pngcairo size 600,440 font ",9"
set grid

# plot gain and group delay
set output folder."/ac.png"
set multiplot layout 2,1
set logscale x
set xrange [1e5:1e8]
set format x "%.0s%c"
set key bottom left
set ylabel "gain (dB)"
plot folder."/ac.txt" using 1:2 with lines lw 2 title "with field roll-off", \
    "" using 1:3 with lines lw 1 dashtype 2 title "channel"
set xlabel "frequency (Hz)"
set ylabel "group delay (ns)"
set key top right
plot folder."/ac.txt" using 1:4 with lines lw 2 title "with field roll-off", \
    "" using 1:5 with lines lw 1 dashtype 2 title "channel"
unset multiplot

# plot output noise density
set output folder."/noise.png"
set logscale xy
set xrange [1e3:2e7]
set key off
set ylabel "output noise (nV/rtHz)"
plot folder."/noise.txt" using 1:($2*1e9) with lines lw 2
unset logscale

# plot the two-tone output
set output folder."/im3.png"
set format x "%g"
set xlabel "time (us)"
set ylabel "differential output (mV)"
set xrange [0.5*scale:2.5*scale]
plot folder."/im3.txt" using ($1*1e6):($2*1e3) with lines lw 1
