# String current weights

istr is a sum of whole fingers of two diodes in wsq_bias: pg, which carries the PTAT
current of the delta-V_GS/R core, and pv, which carries the V_GS/R current. The LSB must
fall with temperature like the squaring gain (about 1.12 of tt at ss_cold and 0.92 at
ff_hot).

Our first V_GS/R cell biased M_r in moderate inversion, near its zero-temperature point.
Its V_GS then fell only 10% from ss_cold to ff_hot, as much as R_v moves the other way,
and the V_GS/R current came out flat. No mix with the PTAT current could make the LSB
fall with temperature. M_r is now two w=32 l=1 fingers on one PTAT finger, deep in weak
inversion.

Current of one finger, from the operating point with the core and string as loads:

| Corner | PTAT finger (uA) | V_GS/R finger (uA) | LSB (mV) | LSB over tt |
|---|---|---|---|---|
| tt | 1.064 | 0.879 | 5.14 | 1 |
| ss_cold | 0.694 | 0.894 | 5.50 | 1.07 |
| ff_hot | 1.667 | 0.845 | 4.78 | 0.93 |
| ss, -40 C, 1.62 V, res low | 0.982 | 1.211 | 5.67 | 1.10 |
| ff, 105 C, 1.62 V, res high | 1.100 | 0.591 | 4.39 | 0.85 |

With one PTAT and eight V_GS/R fingers the LSB is 4% low at ss_cold and 1% high at
ff_hot. Nine V_GS/R fingers alone give 1.12 and 0.86, so every PTAT finger trades about
5% at ss_cold for 7% at ff_hot. The same two currents set the replica's target (one
finger of each, times nine), which keeps vb within 20 mV of the peak.

The whole-macro threshold decided the mix. With one PTAT finger the vth bench (margin
14, no mismatch) gave 95.6, 100.3 and 112.3 mV at ss_cold, tt and ff_hot, high at
ff_hot and 2.7 mV from the 115 mV edge of the window. istr is now nine V_GS/R fingers
with no PTAT share, and the benches use a margin of 13.
