# Power bench too long for signoff

With the logic as 157 sky130_fd_sc_hd cells at transistor level, the 700 ns power
bench did not finish within signoff's 30-minute limit. Run on its own it took about
55 minutes and gave 1.005 mW at tt.

Fix: the power bench is now a command bench (benches/power.tcl) with two runs at the
same corner. The analog blocks run with the logic in co-simulation, whose bridges
draw nothing from vdd, and the logic runs alone as kit cells, driven into its
listening state with the comparator output low. The two powers are added. At tt on
the schematic the two runs took 9.7 minutes of one core together and gave 0.972 and
0.040 mW, 1.012 mW in all, against 1.005 mW from the old 55-minute run.

## Logic on the divided clock

The kit-cell run of the logic took 14.4 minutes of one core on this machine (17 in CI)
for 480 ns with 50 ps steps, and gave 0.0475 mW at tt. With the logic on the divided
clock, `ready` rises at 397 ns, and the window is cut to four 4 ns periods of the
listening pattern, from 412 to 428 ns. With 50 ps steps the run took 11.3 minutes and
gave 0.0714 mW. The clock's edges set the step where the cells switch, so the largest
step was raised to 0.5 ns: 6,700 steps instead of 11,200, 8.2 minutes, 0.0711 mW and
`ready` 0.03 ns from the 50 ps run. Larger steps save nothing more, because the steps
follow the edges, and a looser relative tolerance or Gear integration moved the figure
by 5 to 8% for at most a minute. The 5-minute aim is not met: the calibration's 196
cycles at about 30 steps a cycle set the run's length.

The listening power rose from 0.0475 to 0.0711 mW. While listening the switching cells
are now the clock's NAND and inverter, the reset synchroniser, `phase`, which toggles,
and the search gate with its toggling enable, against four flops with static data and
two gates before. The share of each was not measured. Stopping `phase` with `ready`
would remove its toggling.
