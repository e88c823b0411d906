# conv_typ transfer at tt; make plots runs this
set terminal pngcairo size 640,420 font "DejaVu Sans,10" noenhanced
set output "conv_typ_tt.png"
set multiplot layout 2,1
set lmargin 10
set grid
set xrange [0:256]
set ylabel "code"
set yrange [0:256]
set key top left
plot "conv_typ_tt.txt" using 1:3 with points pt 7 ps 0.8 title "code, conv_typ at tt (every block extracted)", \
     "" using 1:5 with points pt 6 ps 1.4 title "model, same inputs", \
     x with lines dt 2 lc rgb "gray" title "ideal"
set xlabel "input (LSB from negative full scale)"
set ylabel "LSB"
set yrange [-2:2]
set key bottom right
plot "conv_typ_tt.txt" using 1:4 with impulses lw 2 notitle, "" using 1:4 with points pt 7 ps 0.8 title "endpoint error", \
     "" using 1:($5 - $3) with points pt 6 ps 1.4 lc rgb "dark-orange" title "model code - code"
unset multiplot
