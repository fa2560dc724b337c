# Threshold sample time

A vth sample ran 700 ns with steps of 50 ps at most, and took about 6 minutes of one
core at tt and ss_cold. The 50 ps bound is only needed while the 2.5 GHz carrier is on,
but it held through the 520 ns of quiet calibration, where the run spent most of its
steps (about 37 time points a nanosecond throughout).

A second cause: ngspice lowers trtol from 7 to 1 when XSPICE devices are present (here
the co-simulation's bridges), so the truncation error control rejected about one step
in six in the quiet part.

Fix: the transient runs with the loose bound of a fiftieth of the run
(`nostepsizelimit`) until 523 ns, stops, and resumes with the bound of 50 ps, since ngspice sets the bound again at resume. The
stop condition must be deleted before the resume, or the run stops again at once.
`xtrtol=7` restores trtol. With KLU as well, a sample takes 1.6 to 1.7 minutes of one
core through signoff sim at tt and ss_cold, and the threshold moved by 0.005 mV at tt
and 0.015 mV at ss_cold against the run at 50 ps throughout.
