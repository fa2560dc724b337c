set terminal pngcairo size 640,480 font ',9' noenhanced
set output 'doc/squelch_tt.png'
data = 'doc/plots/data/squelch_tt.dat'
vdd = 1.8  # tt supply

set multiplot title 'Squelch testbench at tt: calibration, then from rest 150 mV bursts, 50 mV for 200 ns, 400 mV'
set lmargin at screen 0.11
set rmargin at screen 0.97
set xrange [0:1680]
set xtics 100 format ''
set grid xtics ytics lc rgb '#e4e4e4'
set key top left horizontal samplen 2

# INPUT
set tmargin at screen 0.91
set bmargin at screen 0.67
set ylabel 'in (mV)'
set yrange [-450:450]
set ytics 200
plot data using 1:2:3 with filledcurves fc rgb '#6688bb' fs solid 0.9 noborder title 'in, min to max in 1 ns bins'

# SQUARER AND THRESHOLD
set tmargin at screen 0.65
set bmargin at screen 0.35
set ylabel 'V, 1 ns means'
set autoscale y
set ytics auto
plot data using 1:4 with lines lw 1.5 lc rgb '#222222' title 'sq', \
     '' using 1:5 with lines lw 1.5 lc rgb '#cc3333' title 'vth'

# OUTPUTS
# Logic levels scaled to vdd and stacked, ready below detect.
set tmargin at screen 0.33
set bmargin at screen 0.09
set xtics format '%g'
set xlabel 'time (ns)'
set ylabel ''
set yrange [-0.2:2.6]
set ytics ('ready' 0.4, 'detect' 1.8)
set grid noytics
unset key
plot data using 1:($7 / vdd * 0.8) with lines lw 1.5 lc rgb '#337733', \
     '' using 1:(1.4 + $6 / vdd * 0.8) with lines lw 1.5 lc rgb '#337733'

unset multiplot
