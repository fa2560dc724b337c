# detect asserted with cal_err

With the quiet `sq` above the top tap of the string the comparator fires at every code,
the search ends at code 63 with `cal_err`, and the comparator keeps firing on a quiet
input once listening. `detect` was `cmp` AND `ready`, so it stayed asserted (logic
bench, quiet level at tap 64, and review finding DR-36).

## Cause

`detect` was gated by `ready` alone, although a part trimmed to an end of the string can
sit above its own threshold.

## Fix

`detect` is `cmp` AND `ready` AND NOT `cal_err`. The logic bench now expects `detect`
never to rise with the quiet level above the top tap (the comparator firing and
`cal_err` high) and below the bottom one (the comparator quiet and `cal_err` high), with
`ready` in time in both. The Icarus test of a comparator that fires at every code checks
that `detect` stays low after `ready`.
