# model plots from the data that model_plots.tcl writes; make plots runs this
set terminal pngcairo size 640,360 font "DejaVu Sans,10" noenhanced
set grid

set output "model_spectrum.png"
set xlabel "frequency (MHz)"
set ylabel "power (dBFS)"
set xrange [0:2.02]
set yrange [-120:0]
title = system("head -1 model_spectrum.txt | cut -d: -f2 | cut -d';' -f1")
set key top right
plot "model_spectrum.txt" using 1:(-120):(0):($2 + 120) with vectors nohead lc rgb "navy" title "model, 4096 codes,".title

set output "model_sndr_seeds.png"
set xlabel "mismatch seed"
set ylabel "SNDR (dB)"
set xrange [0:21]
set yrange [44:50]
set key bottom right
plot "model_sndr_seeds.txt" using ($1 == 0 ? $2 : 1/0):3 with points pt 7 title "tt", \
     "" using ($1 == 1 ? $2 : 1/0):3 with points pt 5 title "slow", \
     "" using ($1 == 2 ? $2 : 1/0):3 with points pt 9 title "fast", \
     45 with lines dt 2 lc rgb "red" title "limit 45 dB", \
     47 with lines dt 3 lc rgb "orange" title "stretch 47 dB"
