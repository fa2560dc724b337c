# Threshold sample time

A vth sample ran 700 ns with steps of 50 ps at most, and took about 6 minutes of one
core at tt and ss_cold. The 50 ps bound is only needed while the 2.5 GHz carrier is on,
but it held through the 520 ns of quiet calibration, where the run spent most of its
steps (about 37 time points a nanosecond throughout).

A second cause: ngspice lowers trtol from 7 to 1 when XSPICE devices are present (here
the co-simulation's bridges), so the truncation error control rejected about one step
in six in the quiet part.

Fix: the transient runs with the loose bound of a fiftieth of the run
(`nostepsizelimit`) until 523 ns, stops, and resumes with the bound of 50 ps, since
ngspice sets the bound again at resume. The stop condition must be deleted before the
resume, or the run stops again at once. `xtrtol=3` raises trtol again, and KLU solves
the matrix. A sample takes 1.6 to 1.8 minutes of one core through signoff sim at tt
and ss_cold, and the threshold moved by -0.006 mV at tt and +0.019 mV at ss_cold
against the run at 50 ps throughout, with the same code.

`xtrtol=7` ran about as fast, but on two mismatch samples run by hand (seeds 7 and 13
at tt) it read the threshold one comparator edge later than the 50 ps run (1.19 mV on
this ramp), and on seed 7 the last search decision went the other way, one code lower.
At 3 both samples matched the 50 ps run within 0.02 mV and trimmed the same code.

The reading itself is quantised by the comparator's 2 ns period, 1.2 mV at 0.6 mV/ns.
On seed 7 a run at 20 ps throughout read 101.52 mV against 100.33 mV at 50 ps, so a
sample whose crossing falls near a comparator edge can move by one edge with the step.

In the CI run of f1ae00d two samples trimmed far above the rest, to codes 55 and 62
(seeds 7 and 15 at tt). Their decks were run again by hand with signoff's start-up file
(ngbehavior=hsa), once as run and once at 50 ps throughout with the same options: they
trimmed to 55 and 55, and to 62 and 61. The free steps moved seed 15 by one code, and
the far trims are the circuit's. Without the start-up file both decks trimmed to 44 and
32, so every hand run of a deck from a run folder needs SPICE_USERINIT_DIR pointed at
signoff's spice folder.
