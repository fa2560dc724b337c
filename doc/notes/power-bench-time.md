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
