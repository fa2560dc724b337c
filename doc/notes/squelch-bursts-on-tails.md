# Squelch bursts on the tail of the one before

The squelch bench sent its second, third and fourth 150 mV bursts 30 to 35 ns after the
one before had ended. sq was still 8 to 12 mV above rest when they started, against a
margin of about 65 mV, so detect_time could read one comparator edge early.

Fix: every burst starts at least 150 ns after the previous one has ended. The
measurement takes the quiet level of sq over 20 ns before the first burst, and refuses
every burst whose sq, averaged over the two clock periods before it, is more than 2 mV
off that level. A refused burst gives no figure, so the row fails as missing.

The run grew from 1200 to 1680 ns, which took 16.7 minutes of one core at tt with 20 ps
steps throughout. With free steps between the bursts and the solver settings of the
vth bench it takes 9.2 minutes, and detect, release and valid time moved by 0.01 ns or
less. With trtol at 7 it took 5.5 minutes and held the same figures at tt, but that
setting moved the trim of a marginal mismatch sample in the vth bench.
