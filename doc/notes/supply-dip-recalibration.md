# Supply dip returning bias_ok without the delays

A dip of vdd below the supply trip dropped `supply_ok`, and so `bias_ok`, but left
`en_int` high. The delay capacitors stayed charged, and when the supply came back
`bias_ok` rose with the trip, without the preset or the 60 ns delay. In a dip to 1.0 V
for 200 ns while listening at tt, `bias_ok` rose 6.7 ns after the supply began to
return, at 1.54 V, and the search ran on an unsettled vb and trimmed to code 43
against 39 before the dip.

A plain clear of `en_int` by a low `supply_ok` does not work. The trip's divider and
its reference current are switched by the enable, so right after `en_int` rises the
trip reads wrong until the reference runs. The clear would then hold the latch low for
good or let it retry every time the delays ran out. The reference can also stop in a
deep dip, and `ref_ok` with it.

Fix: a second latch, `dip`, is set when `en_late` is high and `ref_ok` and `supply_ok`
are not both high, and is released only when both are. While it is set it holds
`en_int` low. The reference, its start-up, `ref_ok`, the trip's divider and vcm now
run on `ref_on`, which is `en_int` or `dip`, so the trip keeps watching the supply
while `en_int` is low. When the supply passes the trip, `dip` falls, `en_int` rises
on empty delay capacitors, and the preset and both delays run in full. `dip` falls
through a weak pull-down into 32 fF, so `ref_on` does not glitch low between the fall
of `dip` and the rise of `en_int`. A first version without that capacitor dropped
`ref_on` to 1.0 V at the release and reset `ref_ok` for 4.5 ns.

On the bias alone at tt (schematic), a dip to 1.0 V cleared `en_int` 12 ns after the
supply passed the trip and set it again at 1.52 V on the way back, and `bias_ok`
followed 62 ns later. In a dip to 0.5 V the gates are too slow to clear `en_int` on
the way down. It is cleared on the way back, at about 1.0 V. There `ref_ok` read high
after the dip and fell 40 ns later, so `dip` was set once more at `en_late`, and the
last rise of `en_int` came once the reference ran again, with the full delays.

With `en` low both latches are held clear by `ens`. The new gates first leaked 0.39 uA
more than before at ff_hot with `en` low (1.71 against 1.31 uA for the bias, transient),
mostly through the off devices of the `ref_on` gate and the `dip` inverter at l=0.15.
At l=0.5 the leakage was gone, but the `dip` inverter then charged C_d too slowly at
1.0 V, the latch lost its hold when `en_late` fell, and `en_int` retried every 100 ns
through the dip. At l=0.25 the bias draws 1.3116 uA at ff_hot with `en` low, as
before, and the dip runs as above. At tt and ss_cold the l=0.15 version drew 53.3 and
7.08 nA against 52.5 and 7.06 nA before.

The dip bench with the bias of before (whole macro at tt, extracted core) gives ok 0:
`ready` came back 395 ns after the supply regained 1.35 V, against at least 440 for a
full wait and search, and the code was 38 before and after. With the latch it is 457 ns.

The bench's dip first started at 500 ns, 2.5 ns after `ready` at ss_cold, so the quiet
level it takes before the dip came from the search's last decisions, and both bursts
after the dip read 5.7 mV off rest (ok 0). The dip now starts at 600 ns, and the
measurement gives no figure when the supply leaves before 20 ns of listening.
