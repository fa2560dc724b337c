# Whole-macro rows that missed a deaf or chattering macro

Edited records showed that the squelch, threshold, en pulse and model benches passed
circuits that fail in use. A `detect` that died after the last 150 mV burst still gave
false_detects 0 and ok, because every 150 mV burst came before the 50 mV one. A 4 ns
`detect` between two bursts, or one that came back after its release, was never
counted. The squelch deck stopped 47.5 ns after the 400 mV burst. A threshold ramp that
fell from 140 mV to zero inside the window let a `detect` rising during the fall read
about 70 mV. en_pulse took a recalibration from code 38 to 30 as full. The model bench
read the transistors' release at the first fall of `cmp`.

The 2.5 GHz carrier was also exactly five times the clock, so every comparator decision
in every bench saw the same carrier phase.

## Cause

The benches were written around one burst of each kind, and the checks only looked at
the stretch that each figure came from. The carrier was set to exactly 2.5 GHz and
started at t = 0 with the clock.

## Fix

- A 150 mV burst from rest follows the 50 mV burst, and false_detects is printed only
  when it is flagged. An unflagged 400 mV burst clears ok, and every 150 mV burst must
  hold `detect` to its end.
- quiet_fires counts `detect` rises in every quiet stretch after `ready`, bursts and
  their release windows aside. The run goes on 150 ns past the 400 mV burst, and the
  count is printed only when every burst was flagged.
- The detect time counts from the envelope's onset, not its half-peak (0.5 ns more).
- The threshold ramp goes to 160 mV, and a `detect` after its peak gives no value.
- A full recalibration must land within one code of the code before the pulse. Each en
  pulse is followed by a 50 mV burst and then a 150 mV burst, each from rest.
- The model bench takes the last fall of `cmp` within 45 ns, as the squelch measurement
  does.
- The carrier runs 5000 ppm below 2.5 GHz, so the phase against the clock walks a full
  turn every 80 ns.

With a 150 mV burst both before and after the 50 mV burst, en_pulse took 6.9 CPU
minutes at tt, so each pulse now has a 50 mV burst followed by one 150 mV burst.
