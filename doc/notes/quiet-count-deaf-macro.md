# False detects counted on a macro that was not listening

quiet_50mv counted rises of detect during the 50 mV burst, so a macro that never
reached ready, or whose comparator had stopped, read 0 and passed.

Fix: false_detects is printed only if ready was high and cal_err low from the start of
the 50 mV burst to 10 ns after its end, and every 150 mV burst of the same run was
flagged. Otherwise the measurement prints no false_detects and says why on stderr.
