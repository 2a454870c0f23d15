# ------------------------------------------------------------------------------
# plot_trim_temp.gp: trimmed Io over temperature and supply, trim bench
# ------------------------------------------------------------------------------
load "scripts/plot_style.gp"
set terminal pngcairo size 900,420 font "DejaVu Sans,10" linewidth 1.5
set output "doc/trim_temp.png"
set multiplot layout 1,3 title "Io after one trim at 27 C, 3.3 V (trim bench)\n{/*0.9 ".source_note."}"
set xlabel "Temperature (C)"
set xrange [-50:135]
set xtics 40
set yrange [15.6:16.4]
set key bottom center
do for [corner in "tt ss_cold ff_hot"] {
    file = data."/trim_temp_".corner.".dat"
    set autoscale xy
    stats file using 5 nooutput
    set xrange [-50:135]
    set yrange [15.6:16.4]
    set title sprintf("%s, code %d", corner eq "tt" ? "tt" : (corner eq "ss_cold" ? "ss\\_cold" : "ff\\_hot"), STATS_min)
    set ylabel (corner eq "tt" ? "Io (uA)" : "")
    plot file using 1:2 with linespoints ls 2 pt 7 ps 0.7 title "2.7 V", \
         file using 1:3 with linespoints ls 1 pt 5 ps 0.7 title "3.3 V", \
         file using 1:4 with linespoints ls 3 pt 9 ps 0.8 title "3.6 V", \
         16 with lines ls 4 notitle
}
unset multiplot
