# ==============================================================================
# inl.gp    DNL and INL after calibration, from inl.dat
# ==============================================================================
# Usage: gnuplot -e "data='RUN/inl.dat'; output='doc/inl.png'" doc/plots/inl.gp

if (!exists("data") || !exists("output")) {
    print "inl.gp: set data and output"
    exit status 2
}
if (system("test -r '" . data . "' && echo found") ne "found") {
    print "inl.gp: " . data . " is missing"
    exit status 1
}
source = system("sed -n '1s/^# *//p' '" . data . "'")
if (strlen(source) == 0) {
    print "inl.gp: " . data . " has no comment line naming its bench and corner"
    exit status 1
}

# One row per code, every row numeric
lines = int(system("grep -vc '^#' '" . data . "'"))
stats data using 1:2 name "DNL" nooutput
stats data using 1:3 name "INL" nooutput
if (lines != 1024 || DNL_records != lines || INL_records != lines || DNL_min_x != 0 || DNL_max_x != 1023) {
    print sprintf("inl.gp: %s holds %d rows, %d of them numeric, for codes %d to %d, not 1024 for 0 to 1023", \
                  data, lines, DNL_records < INL_records ? DNL_records : INL_records, DNL_min_x, DNL_max_x)
    exit status 1
}

set terminal pngcairo size 800,560 font "DejaVu Sans,10"
set output output
set multiplot layout 2,1 title source font ",9"
set xrange [0:1023]
set xtics 128
set grid
set key off

set ylabel "DNL (LSB)"
set label 1 sprintf("%.3f to %.3f LSB", DNL_min_y, DNL_max_y) at graph 0.02, graph 0.9
plot data using 1:2 with impulses lc rgb "#1f5fa8"

set xlabel "code"
set ylabel "INL (LSB)"
set label 1 sprintf("%.3f to %.3f LSB", INL_min_y, INL_max_y) at graph 0.02, graph 0.9
plot data using 1:3 with lines lw 1.5 lc rgb "#b03020"

unset multiplot
