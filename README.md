# wensquelch

wensquelch is a signal-detect (squelch) macro for the receive lane of a SKY130 link.
It raises `detect` within 10 ns of a 2.5 GHz burst of 150 mV peak, ignores 50 mV of
line noise, and finds its own threshold every time `en` rises. It runs from 1.62 to
1.98 V at -40 to 105 C on a 500 MHz clock from the chip.

Four nfet_01v8 units biased at the peak of their g'm square the AC-coupled input. A
PMOS diode with a capacitor on its drain averages the squared current, and a PMOS
mirror drives `sq` into a res_high_po load. A matched quiet replica of two units, held
at vdd/2 by a five-transistor OTA, gives `rep`, and a 6-bit res_high_po string hung on
`rep` at tap 24 gives the threshold. A StrongARM comparator behind PMOS level shifters
compares `sq` with the threshold. A slew-rate booster on `sq`, two current mirrors fed
by two equal sources, pulls `sq` back after a large burst. Its PMOS half hangs from a
copy of the threshold, so its onset sits a fixed distance above each part's own quiet
level whatever the part's offset. The bias holds a replica
unit at the g'm peak and makes the string current from a V_GS/R reference, so the LSB
falls with temperature as the squaring gain does.

The pin `en` passes a 4 ns filter and a Schmitt trigger into a latch, `en_int`, which
enables the bias and releases the logic. Once `en_int` has fallen it rises again only
after the bias's delay capacitors are empty, so a low pulse on `en` is either ignored
or gives a full recalibration. The logic's clock enters through a static NAND with
`en_int`, and the search runs on that clock divided by two. It searches for the lowest
string code that stops the comparator with the input quiet, clears the comparator, adds
the `margin` pins and takes one fresh decision before `ready` rises.

## Block diagram

```
                         wsq_core
            +---------------------------------------------+
  in ------>| wsq_squarer ---------- sq ---+--------------|-----------> wsq_comp --- cmp ---> logic ---> detect
            |   ^     ^  load R_L         |              |               ^    ^                |  ^       ready
            |   |     |                  wsq_booster     |           cmp_en   vth              |  |       code[5:0]
            |   |   vload <--- wsq_ota <--- vcm          |                    |                |  |       cal_err
            |   |     |           ^                      |                 wsq_dac <-- code ---+  +--- clk, en_int, bias_ok
            |   |     v           |                      |                  ^  ^  ^                   margin[4:0]
            |   +--> wsq_replica -+-- rep ---------------|----------- tap 24  |  top, bottom
            |   |     load 2 R_L                         |                     |
            +---|-----------------------------------------+                     | istr
                vb                                                               |
  en ------> wsq_bias: filter and latch (en_int), vb at the g'm peak, istr, vcm, bias currents, supply trip, bias_ok
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | analog in | burst input, 50 ohm line, DC-blocked on chip |
| clk | in | 500 MHz |
| en | in | low powers the bias down and resets the logic; a low pulse shorter than the filter's edge is ignored |
| margin[4:0] | in | margin in LSB, added when calibration ends |
| detect | out | burst present, valid while `ready` is high, held low while `cal_err` is high |
| ready | out | calibration done |
| code[5:0] | out | trimmed string code |
| cal_err | out | the search left the string (the comparator fired at every code or at none), or code plus margin passed 63 |

The input must be quiet from the rise of `en` until `ready` rises.

## Results

The figures below come from .ci/run on a clean clone of commit debe265 on 2026-12-23,
with an empty HOME: it passed in 1741 s on 8 cores (SIGNOFF OPEN for the whole macro,
with only pending rows failing, and SIGNOFF PASS for the core). The core (squarer,
replica, OTA and booster) is the netlist extracted from its layout, the bias, string
and comparator are schematics with estimated wire loads, and the logic runs in Icarus
through d_cosim. The power row runs the logic as kit cells. Every whole-macro bench
calibrates with the input quiet and a margin of 13 before its bursts, every burst
starts from `sq` at rest, and the carrier runs 5000 ppm below 2.5 GHz, so it is not
locked to the clock.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function (150 mV flagged and held, 50 mV ignored, 150 mV flagged after it) | 1 | 1 | 1 | 1 | met |
| detect_time, slowest of five bursts, from the envelope's start | 10 ns | 8.76 | 9.37 | 8.21 | met |
| quiet_50mv, assertions in 200 ns of 50 mV | 0 | 0 | 0 | 0 | met |
| quiet_input, rises on a quiet input after ready | 0 | 0 | 0 | 0 | met |
| release_time after 400 mV | 40 ns, stretch 25 | 12.87 | 14.94 | 12.83 | met, stretch met |
| valid_time | 500 ns | 459 | 477 | 447 | met |
| threshold_sigma, 30 mismatch samples | 8.33 mV | 2.24 | | | met |
| vth_samples, each of the 30 samples | 65 to 115 mV | 91.9 to 101.5 | | | met |
| vth_corners, no mismatch | 65 to 115 mV | 96.7 | 92.0 | 101.5 | met |
| power while listening, logic as synthesised kit cells, without the clock trees | 1.6 mW, stretch 1 | 0.891 | | | met; stretch missed with the routed logic's clock trees, which this figure leaves out |
| servo_pm (blocks' schematics, ideal bias currents) | 55 deg | 68.3 | 70.9 | 67.4 | met |
| bias_pm | 55 deg | 121.5 | 123.4 | 116.7 | met |
| bias_startup, vb from the g'm peak | 50 mV | 4.1 | 10.5 | 17.4 | met |
| model_vth, model against transistors | 10 mV | 4.07 | 2.86 | 4.07 | met |
| model_release, model against transistors | 2 ns | 0.01 | 1.90 | 2.03 | missed at ff_hot |
| servo_step overshoot, 15 mV step on vcm | 13 % | 5.8 | 7.5 | 4.6 | met |
| offset_detect, plus and minus 3 sigma of offset | 10 ns | | 7.51 | 7.27 | met |
| offset_release, plus and minus 3 sigma of offset | 25 ns | | 13.47 | 11.35 | met |
| supply_dip, 1.0 V for 200 ns while listening | 1 | 1 | | | met |
| en_pulse, pulses of 5 and 100 ns, each followed by 50 and 150 mV | 1 | 1 | | | met |
| late_tree, squelch with the logic 2.57 ns late | 1 | | 1 | | met |
| comp_offset_sigma, 30 mismatch samples | 15 mV | 17.0 | | | missed |
| logic_setup, worst of the flow's three corners | 0 ns | +0.070 | | | met |
| logic_hold and logic_route | 0 ns, 0 | +0.203, 0 | | | met |

The run took 182.4 CPU minutes, against the plan's 150: the whole macro's
configuration 23.1 minutes of wall time and 166.0 CPU minutes, the core's 5.4 and 15.9.
For its first ten minutes a simulation left over from a solver trial ran beside it on
the same 8 cores. Held to 2 cores with taskset, .ci/run on a clean clone of the next
commit (1c7701d) passed in 5450 s, inside CI's two-hour limit, with 173.4 CPU minutes,
while other runs used the remaining cores. The datasheet carries the run of debe265.
Every unmet item is in signoff/pending.

doc/datasheet.md is the datasheet. It holds every row of the specification and of the
project with its limit, its figure at each corner, whether the figure comes from the
schematic, the extracted core or the real-number model, and the run that made it, with
the records taken on the model and the known limits. What is not met yet is listed in
signoff/pending, which CI prints.

## Model, logic and flow

model/wensquelch_model.sv is a real-number SystemVerilog model of the whole macro
around the same calibration logic in rtl/. Bench `model` (benches/model.tcl)
characterises the blocks at each corner, writes the model's parameters, and runs the
model and the transistors on the same threshold ramp (row model_vth) and on the same
release after 150 and 400 mV bursts (row model_release). Bench `logic` runs a
self-checking Icarus bench and a reset test around the model. Bench `flow` runs the
stock OpenROAD flow on the logic (flow/run.tcl) and times it at ss_n40C_1v60,
ss_100C_1v60 and ff_n40C_1v95. The comparator takes `clk` at the pin, so the
constraints time `cmp_en` and `cmp_clr` against the pin's clock with the tree's
latency counted, and bench `squelch_late` repeats the squelch run at ss_cold with the
logic's clock delayed in co-simulation by the latest register's latency from the flow.
The power bench simulates the same synthesised netlist as kit cells. That netlist has
no clock tree, so it serves the power bench at tt alone. At ss_cold its step clock does
not switch the search registers, and the macro never calibrates with it.

## Layout

wsq_core is drawn by layout/wsq_core.tcl (`make layout`) from the kit's device
generators in Magic. Every device stands in one row with its own guard ring, and
metal2 columns run to metal3 tracks in a channel above the row, with the guard rings
tied below it and the supplies on 2 um rails. The four squarer units and the two
replica units share one line in common centroid, D S R S S R S D with a dummy at each
end. Resistors longer than 25 um are drawn as straight pieces in series.

![wsq_core layout](doc/wsq_core_layout.png)

`signoff run signoff/wsq_core.toml` (kind analog) checks the core alone: the kit's
DRC in KLayout and Magic, LVS against spice/wsq_core.sp with netgen, the extraction,
rows of its own on bench `core_step` (the step on `sq` for a 150 mV burst, at least
120 mV, at every corner and again at tt alone, and the recovery within 50 mV of rest
after a 400 mV burst, at most 20 ns), and two planted faults: a via left out under
every jog to the right (tests/faults/core_drain_via.patch), which LVS must catch, and
the squarer's load divider drawn short (tests/faults/squarer_load_short.patch), which
the step row at tt must catch. Its figures are in the datasheet.

## Pulses on en

Bench `en_pulse` (at tt in CI) pulses `en` low while the macro listens, once at the
filter's edge and once for 100 ns, and sends a 150 mV burst after each. `make en_pulse`
runs one pulse of each of five widths across the edge at every corner (bench
`en_sweep`, about 10 minutes of one core a width), outside CI. It has been run in full
at tt and for two widths each at ss_cold and ff_hot, on 2026-12-23 with the extracted
core. Widths are at the pin.

| Corner | Ignored | Full recalibration |
|---|---|---|
| tt | 3.1, 4.6, 4.65, 4.7, 4.9 ns | 5.0, 5.1, 6.1 ns |
| ss_cold | 7.1 ns | 8.1 ns |
| ff_hot | 3.3 ns | 3.6 ns |

No width acted on part of the macro, and each burst after a pulse was flagged.

## Power-up with en high

`make supply_ramp` ramps the supply from 0 V to the corner's value in 400 ns with `en`
tied to it, so the logic waits for `bias_ok` and then calibrates in full, and then
sends the squelch bursts, each 150 ns after the one before. The run at tt on
2026-12-23, with the latched internal enable, raised `bias_ok` once, at 307 ns with the
supply at 1.38 V, trimmed to code 38, flagged the 150 mV bursts in 7.3 ns, ignored the
50 mV burst and released in 13.3 ns. Before the latch the same run at tt pulsed
`bias_ok` high at 0.97 V, before the reference ran (note *bias_ok pulse on a fast supply
ramp*). ss_cold and ff_hot have not been run, so the item stays listed as open. That
run was made before the supply dip latch and the bench's present burst order, and the
squelch measurement now refuses its record, which stops 57.5 ns after its 400 mV burst.

## Supply dip and slow ramp

A dip of vdd below the supply trip clears the internal enable, and the macro
recalibrates in full once the supply is back. Bench `dip` dips vdd to 1.0 V for 200 ns
while listening. CI runs it at tt, and `make dip_corners` at ss_cold and ff_hot. In
`signoff sim` runs of all three corners on 2026-12-23 (extracted core, schematic bias)
it gave:

| Corner | code before | recalibration (ns) | code after | 150 mV flagged (ns) | false detects | ok |
|---|---|---|---|---|---|---|
| tt | 38 | 456.8 | 37 | 7.32 | 0 | 1 |
| ss_cold | 38 | 480.6 | 38 | 7.48 | 0 | 1 |
| ff_hot | 38 | 441.6 | 37 | 7.26 | 0 | 1 |

The same bench on the bias without the dip latch gives ok 0 at tt.

With `en` tied high on a 1.2 to 1.62 V ramp over 2 us (`make supply_slow`, the same
runs made one bench at a time on 2026-12-23), ss_cold trimmed at 1.45 to 1.53 V to code
38, as at full supply, while ff_hot trimmed at 1.21 to 1.30 V to code 34 against 38.
The co-simulated logic drives its outputs from the nominal supply, so part of the
ff_hot shift may come from the bench. `en` should wait until the supply is inside its
range.

## Crossings

doc/crossings.md records each block's shortest bench and the threshold at three
crossings of the ranges (`make crossings`).

## Tools

The project needs `signoff`, the sign-off command installed on the build machine, and
the tools that it drives: ngspice 45 with d_cosim, Icarus Verilog, Yosys with
read_slang, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Magic, netgen
and KLayout, tclsh with tcllib, gnuplot for the plots, and the sky130A kit under
`$PDK_ROOT`. Only a run of `signoff run` that ends in SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list in
signoff/pending, which CI prints.

## Building and testing

    make              # builds the logic and the core layout, runs the squelch bench at tt
    make test         # unit tests, the logic's Icarus tests, and signoff run on every configuration
    make layout       # draws wsq_core into build/layout
    make plots        # the datasheet's plots in doc/, from the data in doc/plots/data
    make plot-data    # that data, from the last signoff run (RUN=build/signoff/wensquelch)
    make flow         # the OpenROAD flow on the logic, about 3 minutes on 2 cores
    make model-records  # threshold against margin, long bursts and false detects on the model
    make power        # the power bench alone
    make supply_ramp  # power-up with en high, about 20 minutes of one core (CORNER=tt by default)
    make supply_slow  # slow ramp with en high at ss_cold and ff_hot, outside CI
    make dip_corners  # the supply dip at ss_cold and ff_hot, outside CI
    make en_pulse     # en pulses across the filter's edge at every corner, outside CI
    make crossings    # block benches and the threshold at the crossings, outside CI
    make blocks       # block benches on the schematic at every corner, outside CI

.ci/run installs the Debian packages that it uses, runs `make test`, prints the
pending list and its own wall and CPU time. `make test` runs the configurations one
after the other, each on every core, so that no more simulations run at once than the
machine has cores, and prints each one's log with its wall and CPU minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, wensquelch.sp on top, the logic's co-simulation wrapper |
| rtl/ | calibration logic in SystemVerilog |
| layout/ | Magic Tcl that draws wsq_core |
| model/ | real-number model of the macro |
| benches/ | ngspice decks, the command benches (model, logic, power), the model's records, the crossings configuration and the Tcl measurements |
| flow/ | OpenROAD flow configuration, constraints and script, and the conversion of its netlist to kit cells for the power bench |
| signoff/ | the configurations, the copy of the locked limits, the pending list |
| tests/ | tcltests, their cases, the logic's Icarus bench and the planted faults |
| doc/ | datasheet, design review table, crossings, design notes, the plots with their data and scripts |
