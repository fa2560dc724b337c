# Kickback through the level-shift followers

The first comparator with PMOS followers ahead of the pair (w=4 l=0.5, 70 kohm loads,
nothing else on the shifted nodes) gave 7.9 mV of kickback on sq and 26 mV of ripple
on vth at tt, and its every-cycle decisions at 0.95 V went the wrong way with inp
5 mV above vth.

Cause: the pair's gates now sit near 1.4 V, so in reset the tail rises to about
0.95 V and the pair's gate charge swings each shifted node by about 0.3 V at every
clock edge. The followers' gate capacitance carries that back to gate_p and gate_n.
A follower only sinks fast, so a kick that pulls its output down sees the load
resistor alone. vth, behind the string and the tree, moved about three times as far
as sq and won the next decision.

Fix: a MIM capacitor on each shifted node. We kept it at about 60 fF because the load
resistor alone pulls a shifted node up:

| Capacitor | Kickback on sq, tt / ff_hot | Ripple on vth, tt / ff_hot | Delay to q after a rising sq crosses vth, ss_cold |
|---|---|---|---|
| 60 fF, w=4 followers | 2.0 / 2.8 mV | 5.8 / 7.1 mV | 3.2 ns |
| 120 fF, w=2 followers | 0.9 / 1.2 mV | 2.5 / 2.9 mV | 7.2 ns |

The delay comes from a 40 ns deck that steps the source of inp by 150 mV at 0.81 V
common mode with vth 90 mV above it, and it moves in steps of the 2 ns clock. The
first comparator took 1.53 ns there, and w=2 followers with nothing on the shifted
nodes 1.25 ns. 120 fF would add about 6 ns to detect_time at ss_cold, so the ripple
on vth stays over its 2 mV budget for now. A follower that also sources current fast
(a flipped voltage follower, or a current-source load) would remove the trade.
