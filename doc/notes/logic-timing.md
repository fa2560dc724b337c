# Logic timing at ss_n40C_1v60

The calibration logic went through the stock OpenROAD flow (`make flow`) with setup
slack of -1.21 ns at ss_n40C_1v60, -0.91 ns at ss_100C_1v60 and +0.36 ns at
ff_n40C_1v95, with hold met and no routing violations.

## Cause

At ss_n40C_1v60 a dfrtp takes about 0.85 ns from clock to Q and 0.3 ns of setup, and a
mux2 0.9 ns from its select, so a flop, its enable and the next flop already fill the
2 ns cycle. The worst paths were the one-in-sixteen tick decoded from the ring in front
of the 26 enables of the search registers, cmp into the search registers, the state
decode into cmp_en, and cmp to detect.

## Attempts

Each is one run of `make flow` on 2026-12-22; the figures are the worst over the three
Liberty corners.

| Attempt | Setup (ns) | Hold (ns) | Worst path left |
|---|---|---|---|
| tick decoded from the ring as the enable | -1.21 | 0.18 | ring to tick to the enables |
| tick and the cmp_en phase decoded a state early into flops, a searching flag, cmp counted from the pin's edge over two cycles, detect bounded as a level | -0.88 | -0.03 | tick through a mux2 into each search register |
| tick gating the clock of the search registers through a second clock gate behind the first | -1.82 | -0.38 | reset release into the first gate's enable, and the skew of two gates |
| tick gating a clock of its own, from clk, through the kit's integrated clock gate | -0.15 | -0.02 | ready into the search clock gate, tick into the step clock gate |
| the same, with cmp_en held for two cycles and no hold check from cmp into the search registers | -0.21 | 0.13 | ready into the search clock gate, tick into the step clock gate |
| clk through a static NAND with en_int, the ring, wait and search registers and the comparator's enable and clear on clk divided by two, cmp_en and cmp_clr timed against the pin clock, no delay buffers in the tree | -0.10 | 0.19 | cmp to detect, whose pins lay 50 um apart |
| the same, with cmp and detect side by side and the NAND fixed at the clk pin | +0.07 | 0.20 | cmp_clr to the comparator's pin clock |

## State

The divided clock closes the miss. A gate passes every other edge of the logic's clock
to the ring, the wait and the search registers while `ready` is low, so every path among
them, the enables of both gates included, has 4 ns, and the search gate's own enable
comes from `phase`, a flop at the same level of the tree as the gate. `ready` reaches
that gate only on an edge where `phase` falls, so it has two cycles too. The comparator's
enable and clear now come from the search clock as well, which removes every one-cycle
path between two levels of the tree, and with them the delay buffers that used to
balance the levels. The worst figures of the last attempt are +0.07 ns of setup at
ss_n40C_1v60 (+0.21 at ss_100C_1v60, +0.64 at ff_n40C_1v95) and +0.20 ns of hold at
ff_n40C_1v95, with no routing violations.

The first run of the divided clock missed by 0.10 ns on `cmp` to `detect`, whose
1.5 ns from the comparator's edge held its 0.6 ns decision, an input buffer and a fanout
buffer shared with the search registers, two gates and an output buffer, over 50 um
between the two pins. With the pins side by side the path meets by 0.13 ns.
