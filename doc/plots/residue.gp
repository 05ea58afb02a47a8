# ==============================================================================
# residue.gp    stage residue of transistors and model, from residue.dat
# ==============================================================================
# Usage: gnuplot -e "data='RUN/residue.dat'; output='doc/residue.png'" doc/plots/residue.gp

if (!exists("data") || !exists("output")) {
    print "residue.gp: set data and output"
    exit status 2
}
if (system("test -r '" . data . "' && echo found") ne "found") {
    print "residue.gp: " . data . " is missing"
    exit status 1
}
source = system("sed -n '1s/^# *//p' '" . data . "'")
if (strlen(source) == 0) {
    print "residue.gp: " . data . " has no comment line naming its bench and corner"
    exit status 1
}

# The 64 points of the residue row, every row numeric
lines = int(system("grep -vc '^#' '" . data . "'"))
stats data using 1:2 name "TRANSISTOR" nooutput
stats data using 1:3 name "MODEL" nooutput
if (lines != 64 || TRANSISTOR_records != lines || MODEL_records != lines) {
    print sprintf("residue.gp: %s holds %d rows, %d and %d of them numeric, not 64", \
                  data, lines, TRANSISTOR_records, MODEL_records)
    exit status 1
}
stats data using ($3 - $2) name "DIFFERENCE" nooutput

set terminal pngcairo size 800,560 font "DejaVu Sans,10"
set output output
set multiplot layout 2,1 title source font ",9"
set grid

set ylabel "residue (mV)"
set key top left
plot data using 1:2 with points pt 7 ps 0.6 lc rgb "#1f5fa8" title "transistors", \
     data using 1:3 with lines lw 1.5 lc rgb "#b03020" title "model"

set xlabel "stage input (mV)"
set ylabel "model - transistors (mV)"
set key off
set label 1 sprintf("%.3f to %.3f mV", DIFFERENCE_min, DIFFERENCE_max) at graph 0.02, graph 0.9
plot data using 1:($3 - $2) with linespoints pt 7 ps 0.5 lc rgb "#404040"

unset multiplot
