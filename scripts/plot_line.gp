# ------------------------------------------------------------------------------
# plot_line.gp: Io over supply, line bench
# ------------------------------------------------------------------------------
load "scripts/plot_style.gp"
set output "doc/line.png"
set title "Io change over supply against Io at 3.3 V, code 0111 (line bench)\n{/*0.9 ".source_note."}"
set xlabel "VDD (V)"
set ylabel "Io change (%)"
set xrange [2.65:3.65]
set format y "%.3f"
set key top left
plot data."/line_tt.dat"      using 1:3 with linespoints ls 1 pt 7 ps 0.7 title "tt, 27 C", \
     data."/line_ss_cold.dat" using 1:3 with linespoints ls 2 pt 7 ps 0.7 title "ss\\_cold, -40 C", \
     data."/line_ff_hot.dat"  using 1:3 with linespoints ls 3 pt 7 ps 0.7 title "ff\\_hot, 125 C"
