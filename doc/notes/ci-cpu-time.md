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
minutes. It was then aimed at the model's window row at typical.

## The run of b8df34b and what followed

CI on a clean clone of b8df34b failed after 2539 s: one row printed a drift of 4.3 uV
in mV, which signoff took for a missing prefix, and the whole macro's configuration
took 35 minutes of wall time and 213 CPU minutes. `.ci/run` printed 0.0 CPU minutes,
because `times` ran in a pipe, in a subshell that had waited for nothing; it now writes
to a file, and a zero stops the run.

Per run with every core busy (b8df34b, CPU minutes): 30 vth samples 76.6, squelch 22.9
for three corners, the model bench 19.7, comp_mc 13.0, comp 12.0, power 11.2,
squelch_late 8.8, en_pulse 7.2, dip 6.2, the load fault 5.0. Signoff hands runs out in
the order of the rows, so squelch_late, en_pulse and dip, whose rows came last, ran
at the end with most cores idle, and the faults took 5 minutes after the rows.

Fixes, each checked against the run before it on the same netlists:
- The threshold ramp stops once `detect` is past 1.2 V. A sample went from 123 to 88 s
  alone with the same threshold to 0.0001 mV; the model bench's transistor ramp shares
  the deck.
- The comparator's offset runs stop at the first trip: 9 s against 22 s, the same
  offsets on three samples.
- The comparator bench's offset ramp covers -10 to 10 mV at the same slope; its
  decision, kickback and ripple figures did not move.
- The kit-cell logic of the power bench runs on KLU: 243 s against 425 s, the same
  figure. servo_step and startup on KLU: 49 against 66 s and 72 against 94 s.
- The load fault is aimed at the core's step row at typical, in the core's
  configuration (103 mV against 120 there).
- The rows of the long whole-macro runs come first among the project's rows.

Tried and refused:
- A clock with tanh edges and no breakpoints took half the time points, but one
  sample trimmed a code lower and its comparator fired once on a quiet input with
  60 mV of margin: with free steps across a smooth edge the latch is integrated
  wrongly. The 50 ps pulse's breakpoints keep small steps at every edge.
- KLU on the comparator bench ran over 47 minutes against 3.5 without it.
- ngspice outside signoff gave other codes and thresholds for the same sample: signoff
  sets ngbehavior=hsa in its start-up file (SPICE_USERINIT_DIR), and a deck run by
  hand needs the same.

CI on a clean clone of debe265 passed in 1741 s on 8 cores with 182.4 CPU minutes
(whole macro 23.1 minutes wall and 166.0 CPU, core 5.4 and 15.9), with a solver trial
left running beside it for the first ten minutes. The 150 CPU minutes are not met.
Held to 2 cores with taskset, CI on a clean clone of 1c7701d passed in 5450 s, inside
the two-hour limit, with 173.4 CPU minutes, while other runs used the remaining cores.
