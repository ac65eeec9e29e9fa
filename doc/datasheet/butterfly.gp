# Hold butterfly of the bitcell
# Takes q_sweep, qb_sweep, output and label from gnuplot -e

set terminal pngcairo size 520,560 font "sans,10" noenhanced
set output output
set title label
set xlabel "Q (V)"
set ylabel "QB (V)"
set size square
set xrange [-0.02:1.02]
set yrange [-0.02:1.02]
set grid
set key below

# Skip the header line of each wrdata table
plot q_sweep every ::1 using 1:2 with lines linewidth 2 linecolor rgb "#1f5fbf" title "Q forced, QB read", \
     qb_sweep every ::1 using 2:1 with lines linewidth 2 linecolor rgb "#bf3f1f" title "QB forced, Q read"
