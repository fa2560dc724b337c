# Comparator offset from the followers

The first 30-sample run of comp_mc at tt gave 19.7 mV sigma of offset against 15 mV,
with samples from -31 to +49 mV.

Cause: the followers, at w=2 l=0.5, were the largest term. A 30-sample operating point
of matched pairs at tt gave these spreads of the difference:

| Devices | Bias | Sigma |
|---|---|---|
| pfet_01v8_lvt followers, w=2 l=0.5 | 9 uA | 13.8 mV |
| pfet_01v8_lvt followers, w=4 l=0.5 | 9 uA | 7.2 mV |
| nfet_01v8_lvt diodes, w=2 l=0.35 (input pair) | 40 uA | 8.1 mV |
| nfet_01v8_lvt diodes, w=2 l=0.15 (cross pair) | 40 uA | 7.5 mV |

Fix: the followers went to w=4 l=0.5. The same run now gives 15.7 mV, still over the
budget. Taking the followers' 7.2 mV out leaves about 14 mV to the StrongARM, whose
pair sees about 1.4 V of gate drive after the shift and so has little gain ahead of
the latch. A larger follower or pair carries more kickback back to the inputs, and
wider cross devices pushed the decision at ss_cold past 0.5 ns, so this stays open.
