# ------------------------------------------------------------------------------
# plot_model_wake.gp: model's wake against the wake bench's transient
# ------------------------------------------------------------------------------
load "scripts/plot_style.gp"
set output "doc/model_wake.png"
set title "Wake from EN: wake bench at code 0111 (solid) against the real-number model (dashed)\n{/*0.9 bench: ".source_note."; model: make records}"
set xlabel "Time from EN rising (us)"
set ylabel "Io (uA)"
set xrange [-0.5:12]
set yrange [0:*]
set key bottom right
plot data."/wake_tt.dat"            using 1:2 with lines ls 1 title "tt, transistors", \
     data."/model_wake_tt.dat"      using 1:2 with lines ls 1 dt 2 title "tt, model", \
     data."/wake_ss_cold.dat"       using 1:2 with lines ls 2 title "ss\\_cold, transistors", \
     data."/model_wake_ss_cold.dat" using 1:2 with lines ls 2 dt 2 title "ss\\_cold, model", \
     data."/wake_ff_hot.dat"        using 1:2 with lines ls 3 title "ff\\_hot, transistors", \
     data."/model_wake_ff_hot.dat"  using 1:2 with lines ls 3 dt 2 title "ff\\_hot, model"
