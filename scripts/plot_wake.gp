# ------------------------------------------------------------------------------
# plot_wake.gp: Io after EN rises, wake bench
# ------------------------------------------------------------------------------
load "scripts/plot_style.gp"
set output "doc/wake.png"
set title "Wake from EN, code 0111 (wake bench)\n{/*0.9 ".source_note."}"
set xlabel "Time from EN rising (us)"
set ylabel "Io (uA)"
set xrange [-0.5:12]
set yrange [0:*]
set key right center
plot data."/wake_tt.dat"      using 1:2 with lines ls 1 title "tt, 3.3 V, 27 C", \
     data."/wake_ss_cold.dat" using 1:2 with lines ls 2 title "ss\\_cold, 2.7 V, -40 C", \
     data."/wake_ff_hot.dat"  using 1:2 with lines ls 3 title "ff\\_hot, 3.6 V, 125 C"
