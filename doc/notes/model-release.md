# Model release against the transistors

The model released `detect` 4.3 to 4.5 ns after a 150 mV burst where the transistors
took 7.4 to 9.4 ns. Its one fall time constant was fitted to the recovery from the
400 mV burst, and that burst's step came from the saturating law fitted on 70 to
150 mV, which put it at 434 mV on `sq` against 297 mV on the transistors at tt. The
characterisation also read each step's base 10 ns before its burst, on the tail of the
one before, 5 to 10 mV above rest.

## Cause

The fall of `sq` is two poles, the diode node and mirror ahead of the output, so it
starts late and then falls with about 5.4 ns. The booster compresses a large step much
harder than the plain law allows.

## Fix

Bursts are 150 ns apart and every base is held within 2 mV of the quiet level. The law
takes a knee exponent set by the 400 mV step, and the fall passes a lag (LAG_NS) ahead
of FALL_NS, both fitted to the 150 mV step's times to half and to a quarter. At tt
(bench `model`, schematic blocks with the extracted core, 2026-12-23) the comparator
at code 37 released 8.13 and 12.14 ns after the 150 and 400 mV bursts on the
transistors and 8.14 and 12.14 ns on the model, and model_vth fell from 2.9 to 1.7 mV.
