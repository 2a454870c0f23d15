# ------------------------------------------------------------------------------
# plot_psrr.gp: Io per volt of supply ripple, psrr bench
# ------------------------------------------------------------------------------
load "scripts/plot_style.gp"
set output "doc/psrr.png"
set title "Supply rejection, code 0111 (psrr bench)\n{/*0.9 ".source_note."}"
set xlabel "Frequency (Hz)"
set ylabel "Io per volt of VDD ripple (uA/V)"
set logscale xy
set format x "10^{%L}"
set format y "10^{%L}"
set xrange [10:1e7]
set key top left
plot data."/psrr_tt.dat"      using 1:2 with lines ls 1 title "tt, 3.3 V, 27 C", \
     data."/psrr_ss_cold.dat" using 1:2 with lines ls 2 title "ss\\_cold, 2.7 V, -40 C", \
     data."/psrr_ff_hot.dat"  using 1:2 with lines ls 3 title "ff\\_hot, 3.6 V, 125 C", \
     1.6 with lines ls 4 title "1.6 uA/V, the psrr\\_1mhz limit at 1 MHz"
