# CI CPU time

On a clean clone of the first part of the second version, CI failed after 4885 s and
496 CPU minutes. The whole macro's configuration started twice as many runs as the
machine has cores, and the core's configuration ran beside it, so every run got well
under a core and the longest ones passed signoff's 30-minute time-out.

Fix: `make test` runs the configurations one after the other, each with one run a
core, the whole macro first. `.ci/run` prints the wall and CPU minutes of each
configuration and of the whole run, so the 150-minute budget can be read off every CI
run.

Measured while the machine was loaded with eight other runs, at tt, in CPU minutes:
a vth sample 1.5, squelch 5.3 (alone on the machine), the model bench 4.2, the power
bench 7.6, en_pulse 3.8, a comp_mc sample 0.6, servo_step 0.7, comp 2.7, startup 1.1,
flow 2.7.

What was tried on the whole-macro transients:
- `.options bypass=1` saved 25 to 30% of the time, but it moved the quiet `sq` by
  2.4 mV at tt, so the squelch bench refused its 50 mV burst as off rest. Not used.
- A relative tolerance of 3e-3 saved a further quarter and was refused for the same
  reason. Gear integration saved 4%.
- The time goes into the devices' model evaluation (two thirds of the run), about 40
  time points a clock period, set by the clock's 50 ps edges and the comparator's
  clock path, which switch whether or not the comparator decides.

comp_mc limited its steps to 10 ps. At 20 ps the offsets of four samples moved by
under 0.01 mV and the run took half the time, while 50 ps moved them by one 2 mV cycle,
so comp_mc now takes 20 ps. The comparator bench at 20 ps stopped with a time step too
small at tt and ss_cold, so it stays at 10 ps.

The planted load fault reran the model bench at all three corners, about 12 CPU
minutes. It is now aimed at the model's window row at typical, which it fails as
before.
