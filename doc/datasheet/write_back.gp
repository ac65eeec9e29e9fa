# Write-back cycle of a half-selected column
# Takes waves, array_column, output and label from gnuplot -e. The waves table holds time, WWL0
# and DRN, then WBL, WBLN, Q and QB of row 0 in column 0 and then in column 1.

set terminal pngcairo size 640,460 font "sans,10" noenhanced
set output output
set title label
set xlabel "time (ns)"
set ylabel "V"
set xrange [0:41]
set yrange [-0.2:1.15]
set grid
set key below horizontal width 2

first = 4 + 4 * array_column
plot waves every ::1 using ($1 * 1e9):2 with lines linewidth 2 linecolor rgb "#000000" title "WWL0", \
     waves every ::1 using ($1 * 1e9):3 with lines linewidth 1 dashtype 2 linecolor rgb "#808080" title "DRN", \
     waves every ::1 using ($1 * 1e9):(column(first)) with lines linewidth 2 linecolor rgb "#1f5fbf" title sprintf("WBL%d", array_column), \
     waves every ::1 using ($1 * 1e9):(column(first + 1)) with lines linewidth 2 linecolor rgb "#5fbf1f" title sprintf("WBLN%d", array_column), \
     waves every ::1 using ($1 * 1e9):(column(first + 2)) with lines linewidth 2 linecolor rgb "#bf3f1f" title "Q", \
     waves every ::1 using ($1 * 1e9):(column(first + 3)) with lines linewidth 2 linecolor rgb "#bf1fbf" title "QB"
