# datasheet curves from the tuned bench's runs at the five corners
# usage: gnuplot -e "runs='build/datasheet/tuned'" -e "run='NAME OF THE RUN'" doc/response.gp

corners = "tt slow_cold slow_hot fast_cold fast_hot"
folder(corner) = sprintf("%s/%s/spec/tuned/%s", runs, corner, corner)
sweep(corner, name) = sprintf("%s/ac_%s.dat", folder(corner), name)

set terminal pngcairo size 800,500 font ",11" noenhanced
set grid
set bmargin 5
set label 1 "make plots, tuned bench, ".run at screen 0.01, 0.025 font ",8"

# response in each mode
set logscale x
set xrange [1:20]
set xtics (1, 2, 3, 4, 6, 8, 10, 15, 20)
set yrange [-50:5]
set xlabel "frequency (MHz)"
set ylabel "gain (dB)"
set key bottom center maxrows 3
do for [mode in "narrow wide"] {
    set output sprintf("doc/response_%s.png", mode)
    set title sprintf("%s mode, tuned at each corner and at code 32 before tuning (tt)", mode)
    plot for [corner in corners] sweep(corner, mode."_tuned") using ($1/1e6):2 \
            with lines lw 2 title corner, \
        sweep("tt", mode."_mid") using ($1/1e6):2 with lines dt 2 lc rgb "black" \
            title "tt, code 32"
}

# code from reset release
# The release time and the clock period come from each run's own timing file.
unset logscale x
set xrange [-4:256]
set xtics autofreq
set yrange [0:64]
set ytics 0, 8, 64
set xlabel "reference cycles after reset release"
set ylabel "code"
set key top right
set title "tuning code from reset"
set output "doc/tuning_code.png"
do for [corner in "tt slow_hot"] {
    stats folder(corner)."/tuned_timing.txt" using 1 nooutput name "release_".corner
    stats folder(corner)."/tuned_timing.txt" using 2 nooutput name "period_".corner
}
plot folder("tt")."/tuned_code.txt" every ::1 \
        using (($1 - release_tt_min) / period_tt_min):2 with steps lw 2 title "tt", \
    folder("slow_hot")."/tuned_code.txt" every ::1 \
        using (($1 - release_slow_hot_min) / period_slow_hot_min):2 with steps lw 2 title "slow_hot"
