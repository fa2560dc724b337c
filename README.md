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
by two equal sources, pulls `sq` back after a large burst. The bias holds a replica
unit at the g'm peak and makes the string current from a V_GS/R reference, so the LSB
falls with temperature as the squaring gain does. The calibration logic searches for
the lowest string code that stops the comparator with the input quiet, clears the
comparator, adds the `margin` pins and takes one fresh decision before `ready` rises.

## Block diagram

```
                         wsq_core
            +---------------------------------------------+
  in ------>| wsq_squarer ---------- sq ---+--------------|-----------> wsq_comp --- cmp ---> logic ---> detect
            |   ^     ^  load R_L         |              |               ^    ^                |  ^       ready
            |   |     |                  wsq_booster     |           cmp_en   vth              |  |       code[5:0]
            |   |   vload <--- wsq_ota <--- vcm          |                    |                |  |       cal_err
            |   |     |           ^                      |                 wsq_dac <-- code ---+  +--- clk, en
            |   |     v           |                      |                  ^  ^  ^                   margin[4:0]
            |   +--> wsq_replica -+-- rep ---------------|----------- tap 24  |  top, bottom
            |   |     load 2 R_L                         |                     |
            +---|-----------------------------------------+                     | istr
                vb                                                               |
  en ------> wsq_bias: vb at the g'm peak, istr, vcm, bias currents, supply trip, bias_ok
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | analog in | burst input, 50 ohm line, DC-blocked on chip |
| clk | in | 500 MHz |
| en | in | low powers the analog down and resets the logic |
| margin[4:0] | in | margin in LSB, added when calibration ends |
| detect | out | burst present, valid while `ready` is high |
| ready | out | calibration done |
| code[5:0] | out | trimmed string code |
| cal_err | out | the search left the string (the comparator fired at every code or at none), or code plus margin passed 63 |

The input must be quiet from the rise of `en` until `ready` rises.

## Results

The whole-macro figures come from the `signoff run` on signoff/wensquelch.toml in the CI
run of 2026-12-22 on a clean clone (2364 s on 8 cores).
Every analog block except the core is its schematic, with estimated wire loads. The core (squarer, replica, OTA and booster) is the netlist
extracted from its layout, capacitance only. The calibration logic runs in Icarus
through d_cosim. Each whole-macro bench enables the macro, calibrates with the input
quiet and then sends its bursts, with a margin of 13.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function (150 mV flagged and held, 50 mV ignored) | 1 | 1 | 1 | 1 | met |
| detect_time | 10 ns | 7.80 | 8.41 | 7.75 | met |
| quiet_50mv (assertions in 200 ns of 50 mV) | 0 | 0 | 0 | 0 | met |
| release_time after 400 mV, core extracted | 40 ns (stretch 25) | 13.3 | 11.5 | 13.3 | met, stretch met |
| valid_time | 500 ns | 449 | 463 | 437 | met |
| threshold_sigma, 30 samples at tt | 8.33 mV | 2.49 | | | met, every sample trimmed (codes 24 to 52) and gave a threshold, 94.3 to 103.9 mV |
| servo_pm | 55 deg | 68.0 | 69.1 | 67.9 | met |
| bias_pm | 55 deg | 122.0 | 122.8 | 118.7 | met |
| bias_startup (vb from the g'm peak) | 50 mV | 4.1 | 10.5 | 17.4 | met |
| power, power_stretch | 1.6 mW (stretch 1.0) | 0.843 | | | met, stretch met |
| model_vth, logic_bench, logic_reset, logic_setup, logic_hold, logic_route | | not built | | | pending |

Rows of the project's own, in the same run:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| vth_corners, threshold without mismatch | 65 to 115 mV | 96.7 | 93.2 | 100.3 | met |
| bias_vb_mismatch, worst of 30 samples at tt | 50 mV | 21.0 | | | met |
| lsb_mismatch, sigma over mean of 30 samples | 0.03 | 0.020 | | | met |
| sq_rep_sigma, quiet sq minus rep, 30 samples | 35 mV | 33.3 | | | met, on the extracted core |
| comp_offset_sigma, 30 samples | 15 mV | 17.4 | | | missed, pending |
| comp_decision, 0.67 and 0.95 V common mode | 0.5 ns | 0.35 | 0.47 | 0.32 | met |
| comp_kickback | 3 mV | 1.9 | 1.2 | 2.9 | met |

The trimmed code was 38 at every corner without mismatch. Bench `startup` put the
supply trip on a 1 ms ramp at 1.32, 1.42 and 1.22 V. The comparator draws 85, 58 and
134 uA and puts 5.9, 4.0 and 7.4 mV of ripple on vth (bench `comp`), against the plan's
60 uA and 2 mV, and vb settles 121, 146 and 114 ns after `en` against 100 ns. Those
misses are listed in signoff/pending with the rest of what is open.

Each figure is the worst of the corners it names. detect_time is the slowest of four
150 mV bursts that start at 0, 0.5, 1 and 1.5 ns into the clock period, because the
figure moves with the phase of the threshold crossing against the comparator's edges.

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
two rows of its own on bench `core_step` (the step on `sq` for a 150 mV burst, at least
120 mV, and the recovery within 50 mV of rest after a 400 mV burst, at most 20 ns), and
one planted fault (tests/faults/core_drain_via.patch, a via left out under every jog
to the right, which LVS must catch). In the same CI run it ended in SIGNOFF PASS:
DRC and LVS clean, a step of 148.8, 153.6 and 129.8 mV and a recovery of 11.6, 11.2 and
10.6 ns at tt, ss_cold and ff_hot on the extracted core, and the fault caught.

## Power-up with en high

`make supply_ramp` ramps the supply from 0 V to the corner's value in 400 ns with `en`
tied to it, so the logic waits for `bias_ok` and then calibrates in full, and then
sends the squelch bursts. The run at tt on 2026-12-22 trimmed to code 38, as with the
supply already up, flagged the 150 mV burst in 7.3 ns, ignored the 50 mV burst and
released in 13.3 ns. On the way up `bias_ok` pulsed high at 0.97 V, before the
reference ran, and fell again, so the calibration that stood started at its last rise
at 494 ns (note *bias_ok pulse on a fast supply ramp*, listed as open).

## Crossings

doc/crossings.md records each block's shortest bench and the threshold at three
crossings of the ranges (`make crossings`).

## Tools

The project needs `signoff`, the sign-off command installed on the build machine, and
the tools that it drives: ngspice 45 with d_cosim, Icarus Verilog, Yosys with
read_slang, Magic, netgen and KLayout, tclsh with tcllib, gnuplot for the plots, and the
sky130A kit under `$PDK_ROOT`. Only a run of `signoff run` that ends in SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list in
signoff/pending, which CI prints.

## Building and testing

    make              # builds the logic and the core layout, runs the squelch bench at tt
    make test         # unit tests, the logic's Icarus tests, and signoff run on every configuration
    make layout       # draws wsq_core into build/layout
    make plots        # the layout picture in doc/
    make power        # the power bench alone
    make supply_ramp  # power-up with en high, about 15 minutes of one core (CORNER=tt by default)
    make crossings    # block benches and the threshold at the crossings, outside CI
    make blocks       # block benches on the schematic at every corner, outside CI

.ci/run installs the Debian packages that it uses, runs `make test`, prints the
pending list and its own run time.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, wensquelch.sp on top, the logic's co-simulation wrapper |
| rtl/ | calibration logic in SystemVerilog |
| layout/ | Magic Tcl that draws wsq_core |
| benches/ | ngspice decks, the power command bench, the crossings configuration and the Tcl measurement of the whole-macro benches |
| flow/ | Yosys script that maps the logic to sky130_fd_sc_hd cells for the power bench |
| signoff/ | the configurations, the copy of the locked limits, the pending list |
| tests/ | tcltests, their cases, the logic's Icarus bench and the planted faults |
| doc/ | design review table, crossings, design notes, the layout picture and its script |
