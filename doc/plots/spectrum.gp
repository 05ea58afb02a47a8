# ==============================================================================
# spectrum.gp    output spectrum after calibration, from spectrum.dat
# ==============================================================================
# Usage: gnuplot -e "data='RUN/spectrum.dat'; output='doc/spectrum.png'" doc/plots/spectrum.gp

if (!exists("data") || !exists("output")) {
    print "spectrum.gp: set data and output"
    exit status 2
}
if (system("test -r '" . data . "' && echo found") ne "found") {
    print "spectrum.gp: " . data . " is missing"
    exit status 1
}
source = system("sed -n '1s/^# *//p' '" . data . "'")
if (strlen(source) == 0) {
    print "spectrum.gp: " . data . " has no comment line naming its bench and corner"
    exit status 1
}

# At least a few bins, every row numeric
lines = int(system("grep -vc '^#' '" . data . "'"))
stats data using 1:2 nooutput
if (lines < 16 || STATS_records != lines || STATS_min_x < 0) {
    print sprintf("spectrum.gp: %s holds %d rows, %d of them numeric", data, lines, STATS_records)
    exit status 1
}

set terminal pngcairo size 800,420 font "DejaVu Sans,10"
set output output
set title source font ",9"
set xlabel "frequency (kHz)"
set ylabel "power (dBFS)"
set xrange [0:STATS_max_x / 1e3]
floor = -140
set yrange [floor:5]
set grid
set key off

# Bins as lines up from the floor, because impulses start at 0 dBFS
plot data using ($1 / 1e3):(floor):(0):($2 - floor) with vectors nohead lc rgb "#1f5fa8"
