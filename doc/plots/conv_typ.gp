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
plot "conv_typ_tt.txt" using 1:3 with points pt 7 ps 0.8 title "code, conv_typ at tt (extracted array)", \
     x with lines dt 2 lc rgb "gray" title "ideal"
set xlabel "input (LSB from negative full scale)"
set ylabel "error (LSB)"
set yrange [-2:2]
unset key
plot "conv_typ_tt.txt" using 1:4 with impulses lw 2, "" using 1:4 with points pt 7 ps 0.8
unset multiplot
