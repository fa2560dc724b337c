# Stale comparator decision at ready

`detect` is the comparator's SR latch gated by `ready`. When `ready` rose, the latch
still held the last search decision, which fires in about half of all calibrations
(an even quiet code in the Icarus bench). `detect` then pulsed for about 4.5 ns as
the logic started to listen, in 15 of the 30 mismatch samples at tt.

Fix: a final 16-cycle step after the search. The final code is loaded at its start,
`cmp_clr` clears the latch for the first eight cycles, and one gated decision is taken
at the final code at the end of the step. `ready` rises at the next tick. The wait
before the search was cut from six ring periods to five, so `ready` still comes 194
cycles after `bias_ok`. Icarus cases with the last search decision firing, quiet, and
firing with a final decision that never resolves (tests/rtl.test) check that `detect`
is low as `ready` rises. The case whose last decision fires fails on the old logic,
and the case with the unresolved decision fails when `cmp_clr` is tied low.
