# ------------------------------------------------------------------------------
# plot_drift.gp: Vbg over temperature, drift bench
# ------------------------------------------------------------------------------
load "scripts/plot_style.gp"
set output "doc/drift.png"
set title "Vbg over temperature, code 0111 (drift bench)\n{/*0.9 ".source_note."}"
set xlabel "Temperature (C)"
set ylabel "Vbg (V)"
set xrange [-40:125]
set format y "%.4f"
set key bottom center
plot data."/drift_tt.dat"      using 1:2 with linespoints ls 1 pt 7 ps 0.6 title "tt, 3.3 V", \
     data."/drift_ss_cold.dat" using 1:2 with linespoints ls 2 pt 7 ps 0.6 title "ss\\_cold, 2.7 V", \
     data."/drift_ff_hot.dat"  using 1:2 with linespoints ls 3 pt 7 ps 0.6 title "ff\\_hot, 3.6 V"
