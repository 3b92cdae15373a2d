# gnuplot -e "data='FILE'; out='PNG'; heading='TITLE'" scripts/model_spectrum.gp
set terminal pngcairo size 640,360 font "sans,10"
set output out
set title heading
set xlabel "frequency (MHz)"
set ylabel "level (dBFS)"
set xrange [0:50]
set yrange [-70:5]
set grid
unset key
plot data using 1:2 with impulses linewidth 2 linecolor rgb "#1f4e9a", \
     data using 1:2 with points pointtype 7 pointsize 0.6 linecolor rgb "#1f4e9a"
