# ------------------------------------------------------------------------------
# plot_trim_steps.gp: Io for each trim code at 27 C, 3.3 V, trim bench
# ------------------------------------------------------------------------------
load "scripts/plot_style.gp"
set output "doc/trim_steps.png"
set title "Io for each trim code at 27 C, 3.3 V (trim bench)\n{/*0.9 ".source_note."}"
set xlabel "Trim code"
set ylabel "Io (uA)"
set xrange [-0.5:15.5]
set xtics 1
set key top left
plot data."/trim_steps_tt.dat"      using 1:2 with linespoints ls 1 pt 7 ps 0.6 title "tt", \
     data."/trim_steps_ss_cold.dat" using 1:2 with linespoints ls 2 pt 7 ps 0.6 title "ss\\_cold", \
     data."/trim_steps_ff_hot.dat"  using 1:2 with linespoints ls 3 pt 7 ps 0.6 title "ff\\_hot", \
     16 with lines ls 4 title "16 uA"
