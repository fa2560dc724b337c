set terminal pngcairo size 640,420 font ',9' noenhanced
set output 'doc/step.png'

# LAW PARAMETERS
array corner[3]
array gain[3]
array step_max[3]
array knee[3]
stats 'doc/plots/data/law.dat' using (row = int($0) + 1, corner[row] = strcol(1), gain[row] = $2, step_max[row] = $3, knee[row] = $4) nooutput
if (STATS_records != 3) { print 'law.dat must hold three corners'; exit status 1 }

# Step in mV for a burst of peak a in mV, from the mean square a^2/2 at the pin.
law(a, g, s, k) = 1e3 * g * (a / 1e3)**2 / 2 / (1 + (g * (a / 1e3)**2 / 2 / s)**k)**(1 / k)

array colour[3] = ['#222222', '#3366aa', '#cc3333']
set title 'Step on sq against the burst amplitude, law fitted on the 70 to 150 mV bursts, knee on 400 mV'
set xlabel 'burst peak at in (mV)'
set ylabel 'step on sq (mV)'
set logscale xy
set xrange [50:500]
set xtics (50, 70, 100, 150, 200, 300, 400, 500)
set grid xtics ytics mxtics mytics lc rgb '#dddddd'
set samples 200
set key bottom right
plot for [i = 1:3] 'doc/plots/data/step.dat' using (strcol(1) eq corner[i] ? $2 : NaN):3 \
        with points pt 7 ps 1.2 lc rgb colour[i] title corner[i].' transistors', \
     for [i = 1:3] '+' using 1:(law($1, gain[i], step_max[i], knee[i])) \
        with lines lw 1.5 lc rgb colour[i] title corner[i].' model law'
