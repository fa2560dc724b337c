# bias_ok pulse on a fast supply ramp

`make supply_ramp` ramps the supply from 0 V to 1.8 V in 400 ns with `en` tied to it.
At tt bias_ok first rose at 215 ns, with the supply at 0.97 V, well under the 1.32 V
trip that the 1 ms ramp of the startup bench shows. It fell again and rose for the
last time at 494 ns. The first run of the bench sent its 150 mV burst at 860 ns, before
`ready`, and failed.

Cause: on a fast ramp the reference has not started at 0.97 V. The trip compares an M1
unit on a fraction of vdd against a current from the reference, so with no reference
current nothing holds the trip node up, and the reference-running detector's weak sink
is still off as well.

So far: the logic's reset follows bias_ok asynchronously, so its last rise starts a
full calibration. With the bursts moved after 1260 ns the same run trims to code 38,
as with the supply already up, and flags and releases the bursts normally. The
pulse itself is open: a weak pull-up on the trip node that needs no reference would
hold bias_ok low until the reference runs.

With the latched internal enable the same run at tt (2026-12-23) raised bias_ok once,
at 307 ns with the supply at 1.38 V, trimmed to code 38, flagged the 150 mV burst in
7.3 ns and released in 13.3 ns. The Schmitt trigger and the latch hold `en_int` low
until `en`, tied to the supply, passes the trigger's upper threshold, which may be what
keeps the early pulse out. That cause is not shown, and ss_cold and ff_hot are not run.
