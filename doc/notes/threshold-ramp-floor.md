# Threshold ramp that could not read a low threshold

The vth ramp opened with a step to 50 mV, so a sample whose threshold lay below 50 mV
read as 50 to 55 mV, and the measurement did not look at cal_err. A sample that failed
its trim could still give a plausible figure, and threshold_sigma alone let one bad
sample through.

Fix: the ramp starts at 20 mV. A sample whose detect is already up when the ramp starts,
or rises within 10 ns of it, gives no value, and so does one with cal_err high after
ready. The project row vth_samples holds every sample to 65 to 115 mV.
