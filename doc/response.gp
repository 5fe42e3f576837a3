# response curves for the datasheet, from the tuned bench's sweeps
# usage: gnuplot -e "run='RUN_FOLDER'" doc/response.gp

set terminal pngcairo size 800,500 font ",11"
set output "doc/response.png"
set logscale x
set xrange [1:20]
set xtics (1, 2, 3, 4, 6, 8, 10, 15, 20)
set yrange [-50:5]
set grid
set xlabel "frequency (MHz)"
set ylabel "gain (dB)"
set key bottom center
plot run."/ac_narrow_tuned.dat" using ($1/1e6):2 with lines lw 2 title "narrow, tuned", \
     run."/ac_wide_tuned.dat" using ($1/1e6):2 with lines lw 2 title "wide, tuned", \
     run."/ac_narrow_mid.dat" using ($1/1e6):2 with lines dt 2 title "narrow, mid-scale code", \
     run."/ac_wide_mid.dat" using ($1/1e6):2 with lines dt 2 title "wide, mid-scale code"
