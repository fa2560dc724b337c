# Measurement gaps found in review

Edited records fed to the squelch measurement showed three gaps. The release after
400 mV was read at the first fall of `detect`, so a `detect` that fell 4 ns after the
burst and came back gave 4.55 ns. `nan` passed as a number, so a record with `nan` in
`detect` counted no false detect. A 50 mV burst cut to 20 ns still gave a count.

## Cause

The release took the first falling edge after the burst. The reader checked fields
with `string is double`, which accepts `nan` and `inf`. Nothing read the 50 mV burst's
length.

## Fix

The release is the last fall within 45 ns of the burst's end, and a `detect` still high
there gives no figure. The reader and the command benches' figures take plain decimal
numbers only. false_detects is withheld unless the 50 mV burst lasts 199 ns or more.
Each case is a test in tests/measure.test or tests/model.test.
