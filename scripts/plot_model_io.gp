# ------------------------------------------------------------------------------
# plot_model_io.gp: model's Io over temperature for every trim code
# ------------------------------------------------------------------------------
load "scripts/plot_style.gp"
set terminal pngcairo size 960,440 font "DejaVu Sans,10" linewidth 1.2
set output "doc/model_io.png"
set multiplot layout 1,3 title "Io for each trim code at 3.3 V (real-number model, make records)"
set xlabel "Temperature (C)"
set xrange [-45:130]
set xtics 40
set palette defined (0 "#1f5fbf", 1 "#c03020")
set cbrange [0:15]
unset colorbox
unset key
do for [corner in "tt ss_cold ff_hot"] {
    set title (corner eq "tt" ? "tt" : (corner eq "ss_cold" ? "ss\\_cold" : "ff\\_hot")). \
        ", codes 0 (blue) to 15 (red)"
    set ylabel (corner eq "tt" ? "Io (uA)" : "")
    file = data."/model_io_".corner.".dat"
    plot for [code=0:15] file index code using 1:2:(code) with lines lc palette notitle, \
         16 with lines ls 4 notitle
}
unset multiplot
