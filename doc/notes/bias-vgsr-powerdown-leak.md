# V_GS/R cell drawing current in power-down

To start the V_GS/R cell at once when en rises, vy is pulled to vdd while en is low.
That turns M_s fully on, and with pv held at vdd by its power-down switch, current ran
from vdd through M_s into R_v and the gate of M_r: about 4 uA at tt with en low.

Fix: an en-gated switch in series with the source of M_s. With en low, vx falls to 0 V
and no current flows, and vy still starts high. The bias draws 3 nA at tt and 0.9 uA at
ff_hot with en low.
