# wensquelch datasheet

wensquelch is a signal-detect (squelch) macro for the receive lane of a SKY130 link. It
asserts `detect` within 10 ns of a 2.5 GHz burst of 150 mV peak at `in`, never asserts it
for 50 mV, and trims its own threshold each time `en` rises. It runs from 1.62 to 1.98 V
at -40 to 105 C with a 500 MHz clock from the chip, and draws under 1.6 mW while listening.

We square the AC-coupled input in four nfet_01v8 units held at the peak of their g'm,
average the squared current, and mirror it into a res_high_po load on `sq`. A matched
quiet replica, held at vdd/2 by an OTA, gives `rep`. A 6-bit res_high_po string hung on
`rep` at tap 24 sets the threshold `vth`, and a StrongARM comparator compares `sq` with it
on every clock edge. A level-dependent slew-rate booster pulls `sq` back after a large
burst. The calibration logic finds the lowest string code at which the comparator stops
firing with the input quiet and adds the `margin` pins to it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | analog input | burst from the 50 ohm line, DC-blocked on chip |
| clk | input | 500 MHz, 50 ps edges |
| en | input | high enables the macro and starts a calibration, low powers the bias down and resets the logic; a low pulse shorter than the filter's edge (3.3 to 7.6 ns over the corners) is ignored |
| margin[4:0] | input | threshold above the quiet level in string steps, static while `en` is high |
| detect | output | burst present, valid while `ready` is high, held low while `cal_err` is high |
| ready | output | calibration done |
| code[5:0] | output | trimmed string code, margin included |
| cal_err | output | the search left the string, or code plus margin passed 63 |

The outputs each drive one gate of the power manager.

## Operation

### Enable and calibration

The pin `en` drives only an RC filter of about 4 ns and a Schmitt trigger, which clear
a latch. A supply below the supply trip clears it too, and holds it low until the
supply is back above the trip, so a dip gives a full recalibration. `en` should wait
until the supply is inside its range, because with `en` tied high on a slow ramp the
trim runs at the trip voltage (code 34 against 38 at ff_hot, README). The latch output `en_int` is the internal enable of the bias and the reset of
the logic. It rises with `en` once the bias's delay capacitors are empty, and a low
pulse on `en` either leaves it high or drops it for long enough that those capacitors
empty, so the macro then recalibrates in full. A pulse shorter than the filter's edge
is ignored: the edge lies between 4.9 and 5.0 ns at the pin at tt in the whole macro,
and between 7.1 and 7.6 ns at ss_cold and 3.3 and 3.4 ns at ff_hot on the bias alone.
A pulse of 10 ns or more recalibrates at every corner.

When `en_int` rises the bias presets the squaring gate to the g'm peak of a replica
unit, starts its reference and raises `bias_ok` about 60 to 80 ns later, once the
supply is above its trip point. The logic is held in reset until both `en_int` and
`bias_ok` are high, and then releases on the second clock edge. Its clock enters
through a static NAND with `en_int`, so nothing in it toggles in reset. The wait, the
one-in-sixteen ring and the search run on that clock divided by two. After the wait
the logic runs a 6-bit binary search from the MSB, one step every 16 cycles of `clk`.
The comparator takes two adjacent decisions near the end of each step, and the later
one counts, because the comparator is clocked at the pin and the logic through its own
clock tree, up to 2.6 ns later at ss. The result is the lowest code at which the
comparator stops firing. `margin` is added, the sum is saturated at 63, and the
comparator latch is cleared. One more step takes fresh decisions at the final code,
and `ready` rises about 450 to 475 ns after `en`.

The input must be quiet from the rise of `en` until `ready` rises. A burst during the
search raises the code (in the logic bench, on the model at tt, a 150 mV burst for
45 ns gave code 47 and one through the whole search code 63 with `cal_err`, against 39
for a quiet input), so the macro then detects late or not at all.
`detect` is never asserted before `ready`.

### Listening

Once `ready` is high the comparator decides on every rising edge of `clk`, and `detect`
is its latched decision gated by `ready` and by the absence of `cal_err`. A 150 mV
burst asserts `detect` within about 9 ns, and `detect` falls about 12 ns after a burst
ends. The search registers' clock is stopped while listening.

A fall of `en_int` at any time clears `ready`, `detect` and the code at once, and its
next rise recalibrates in full.

### Margin

The margin sets the threshold above the quiet level in steps of the string, about
5.2 mV at `sq` at tt (4.4 mV at ff_hot, 5.8 mV at ss_cold). The squarer's step goes
nearly as the square of the burst's peak, so the input-referred threshold grows as the
square root of the margin. With a margin of 13 the threshold is near 95 mV, which keeps
a factor of at least 1.5 to 150 mV and of 1.8 to 50 mV at every corner. The threshold
against every margin code is in *Records on the model*.

### Calibration errors

`cal_err` rises when the comparator fires at every code (the quiet level lies above the
string), when it fires at no code (below the string), or when code plus margin passes 63.
The code then sits at an end of the string and the threshold is not trimmed, so
`detect` is held low while `cal_err` is high. The power manager must treat `cal_err` as
no squelch: keep the lane awake and recalibrate by pulsing `en` low for 10 ns or
more.

## Results

All figures below come from the `signoff run` of .ci/run on 2026-12-23 on a clean clone
of commit debe265, with an empty HOME; it passed in 1741 s on 8 cores. The analog
blocks are their schematics with estimated wire loads, except the core (squarer,
replica, OTA and booster), which is the netlist extracted from its layout with
capacitance only. The calibration logic runs in Icarus through d_cosim. Every
whole-macro bench enables the macro, calibrates with the input quiet and then sends its
bursts, with a margin of 13; every burst starts at least 150 ns after the one before,
from `sq` at rest, and the carrier runs 5000 ppm below 2.5 GHz.

### Rows of the specification

| Row | Limit | tt | ss_cold | ff_hot | From | Status |
|---|---|---|---|---|---|---|
| function (150 mV flagged and held, 50 mV ignored, 150 mV flagged after it) | 1 | 1 | 1 | 1 | transistors, extracted core | met |
| detect_time (slowest of five bursts, from the envelope's start) | 10 ns | 8.76 | 9.37 | 8.21 | transistors, extracted core | met |
| quiet_50mv (assertions in 200 ns of 50 mV) | 0 | 0 | 0 | 0 | transistors, extracted core | met |
| release_time after 400 mV | 40 ns, stretch 25 | 12.87 | 14.94 | 12.83 | transistors, extracted core | met, stretch met |
| valid_time | 500 ns | 459 | 477 | 447 | transistors, extracted core | met |
| threshold_sigma, 30 mismatch samples | 8.33 mV | 2.24 | | | transistors, extracted core | met |
| servo_pm | 55 deg | 68.3 | 70.9 | 67.4 | blocks' schematics, ideal bias currents | met |
| power while listening | 1.6 mW, stretch 1.0 | 0.891 | | | transistors, logic as synthesised kit cells, without the clock trees | met; stretch missed with the routed logic's clock trees, which this figure leaves out |
| bias_pm | 55 deg | 121.5 | 123.4 | 116.7 | schematic | met |
| bias_startup (vb from the g'm peak) | 50 mV | 4.1 | 10.5 | 17.4 | schematic | met |
| model_vth (model against transistors) | 10 mV | 4.07 | 2.86 | 4.07 | model and transistors | met |
| logic_bench (failed checks) | 0 | 0 | | | model, Icarus | met |
| logic_reset (unknown outputs) | 0 | 0 | | | model, Icarus | met |
| logic_setup | 0 ns | +0.070 | | | routed logic | met |
| logic_hold | 0 ns | +0.203 | | | routed logic | met |
| logic_route (violations) | 0 | 0 | | | routed logic | met |

The logic rows are taken once. The flow times the routed logic at ss_n40C_1v60,
ss_100C_1v60 and ff_n40C_1v95, one corner at a time, with a 5% derate, and gives the
worst of the three (setup +0.070, +0.209 and +0.645 ns). The servo probe breaks the
loop at `vload` on the blocks' schematics with ideal bias currents, and bench
`servo_step` below runs the same loop through the extracted core with the real bias.
The power is 0.820 mW for the analog blocks and 0.071 mW for the synthesised logic,
without its clock trees.

### Rows of the project

| Row | Limit | tt | ss_cold | ff_hot | From | Status |
|---|---|---|---|---|---|---|
| quiet_input, rises on a quiet input after ready | 0 | 0 | 0 | 0 | transistors, extracted core | met |
| vth_samples, each of the 30 mismatch samples | 65 to 115 mV | 91.9 to 101.5 | | | transistors, extracted core | met |
| vth_corners, threshold without mismatch | 65 to 115 mV | 96.7 | 92.0 | 101.5 | transistors, extracted core | met |
| late_tree, squelch with the logic's clock 2.57 ns late | 1 | | 1 | | transistors, extracted core | met |
| late_tree_valid | 500 ns | | 476 | | transistors, extracted core | met |
| en_pulse, pulses of 4.9 and 100 ns while listening, each followed by 50 and 150 mV | 1 | 1 | | | transistors, extracted core | met |
| en_pulse_partial, restarts of part of the macro | 0 | 0 | | | transistors, extracted core | met |
| en_pulse_quiet, assertions in the 50 mV burst after each pulse | 0 | 0 | | | transistors, extracted core | met |
| supply_dip, 1.0 V for 200 ns while listening | 1 | 1 | | | transistors, extracted core | met |
| supply_dip_quiet | 0 | 0 | | | transistors, extracted core | met |
| offset_detect, quiet sq at plus and minus 3 sigma | 10 ns | | 7.51 | 7.27 | core, string and comparator | met |
| offset_release, quiet sq at plus and minus 3 sigma | 25 ns | | 13.47 | 11.35 | core, string and comparator | met |
| servo_step_overshoot, 15 mV step on vcm | 15 %, and 13 % | 5.8 | 7.5 | 4.6 | extracted core, real bias | met |
| servo_step_settling, to 2 mV | 100 ns | 22.2 | 20.2 | 22.4 | extracted core, real bias | met |
| servo_step_drift, before the step | 0.5 mV | 0.003 | 0.003 | 0.006 | extracted core, real bias | met |
| model_vth_window, the model's threshold | 65 to 115 mV | 100.8 | 94.9 | 105.6 | model | met |
| model_release, model against transistors | 2 ns | 0.01 | 1.90 | 2.03 | model and transistors | missed at ff_hot |
| noise_sq, at the comparator input | 2 mV | 1.29 | 1.25 | 1.36 | .noise, extracted core (an estimate) | met |
| bias_vb_mismatch, worst of 30 samples | 50 mV | 20.9 | | | schematic | met |
| lsb_mismatch, sigma over mean of 30 samples | 0.03 | 0.019 | | | schematic | met |
| sq_rep_sigma, quiet sq minus rep, 30 samples | 35 mV | 31.3 | | | extracted core | met |
| comp_offset_sigma, 30 samples | 15 mV | 17.0 | | | schematic | missed |
| comp_decision at 0.67 and 0.95 V common mode | 0.5 ns | 0.35 | 0.47 | 0.32 | schematic | met |
| comp_kickback | 3 mV | 1.9 | 1.2 | 2.9 | schematic | met |

Each figure is the worst that its bench gives at that corner. The trimmed code was 38 at
every corner without mismatch, and the model chose 39, one code higher, at every corner.
In the mismatch run the samples trimmed to codes 25 to 53, and every threshold lay
between 91.9 and 101.5 mV: the booster's PMOS half follows a copy of each part's
threshold, so the threshold no longer rises with the part's offset. The threshold
reading is quantised by the comparator's 2 ns period, 1.2 mV on the 0.6 mV/ns ramp.

The model's release is compared at code 37 with the comparator deciding every cycle,
after 60 ns at 150 mV and 40 ns at 400 mV. Both are quantised by the 2 ns clock. The
model releases one edge earlier than the transistors after the 400 mV burst at ff_hot
(10.08 against 12.11 ns) and after the 150 mV burst at ss_cold (8.27 against 10.18 ns):
after a large burst the transistors' `sq` keeps a tail that the model's two lags do not
have (note *Model release after a large burst*).

### Planted faults

Each is a patch in tests/faults applied to a copy of the project, and `signoff run`
must see its row fail. In the same run all four were caught.

| Fault | Row that must fail | Caught |
|---|---|---|
| R_L of the squarer drawn 63 um long instead of 105 um (signoff/wsq_core.toml) | core_step150 | caught, 103.3, 130.2 and 85.7 mV at tt, ss_cold and ff_hot |
| C_c of the servo drawn at a tenth of its area | servo_pm | caught, 42.5 to 43.2 deg |
| margin sum wraps at 64 instead of saturating | logic_bench | caught, 8 failures |
| a via left out under every jog to the right of the core (signoff/wsq_core.toml) | lvs | caught by LVS |

The load fault's row is now core_step150_tt, the same figure at typical alone, so the
fault reruns one core run instead of three. In the CI runs of 1c7701d and 67259e7 it was
caught at 103.3 mV.

### The core alone

`signoff run signoff/wsq_core.toml` checks the drawn core: the kit's DRC, LVS against
spice/wsq_core.sp, and rows on bench `core_step` with the extracted core. In the same
CI run it ended in SIGNOFF PASS, with DRC and LVS clean.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| core_step150, step on sq for 150 mV | 120 mV | 142.0 | 169.0 | 123.6 | met |
| core_recovery, within 50 mV of rest after 400 mV | 20 ns | 12.2 | 13.6 | 10.7 | met |

### Threshold and model

The model bench characterises the blocks at each corner, with every burst 150 ns after
the one before and its base held within 2 mV of rest. It fits the squarer's law
GAIN ms / (1 + (GAIN ms / STEP_MAX)^KNEE)^(1/KNEE) on the 70, 100 and 150 mV bursts (ms
is the mean square at the pin), with KNEE set by the 400 mV step, and the fall of `sq`
as a lag ahead of a fall time, both set by the 150 mV step's times to half and to a
quarter of itself. It takes the quiet levels with the comparator deciding as it does
in the search and while listening. The table gives what it measured.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| step on sq for 70 mV (mV) | 38.8 | 50.5 | 30.4 |
| step on sq for 100 mV (mV) | 75.9 | 96.1 | 60.6 |
| step on sq for 150 mV (mV) | 140.2 | 165.0 | 119.4 |
| step on sq for 400 mV (mV) | 278.0 | 279.5 | 279.6 |
| KNEE of the law | 1.55 | 1.53 | 1.63 |
| string LSB at sq (mV) | 5.30 | 5.91 | 4.55 |
| rise of sq to 63%, 150 mV (ns) | 5.49 | 5.50 | 5.36 |
| fall of sq to half and a quarter, 150 mV (ns) | 5.11, 9.46 | 5.46, 10.10 | 4.63, 8.13 |
| recovery after 400 mV (ns) | 11.8 | 13.1 | 10.1 |
| en to bias_ok (ns) | 67.2 | 84.6 | 54.6 |
| comparator offset, two decisions in 32 ns (mV) | 0.20 | 0.21 | 0.80 |
| comparator decision time (ns) | 0.32 | 0.45 | 0.25 |

The model trims one code higher than the transistors at every corner, so its
threshold is 2.9 to 4.1 mV high. The quiet levels are means over a window, while the
comparator decides on the instant value after its own kickback, which the mean does not
hold (note *Quiet level seen by the search*). en to `bias_ok` includes the 4 to 8 ns of
the enable filter, which the model does not hold separately.


## Records on the model

`make model-records` runs the model with each corner's parameters from the model bench of
the CI run of commit 83dbabc, whose model parameters equal those of the run of 41a88dd.
That was before the booster's PMOS half moved onto the copy of vth, and the records
have not been taken again since. These records are too long for CI. They come from
the model alone.

The threshold against every margin code was taken with the input quiet through the
calibration and then a burst whose peak rises 0.05 mV/ns, ten times slower than the
transistor ramp, so the squarer's lag costs under 0.3 mV and the figures sit 2 to 4 mV
under those of the model bench. The quiet level is held, so the sweep does not reach
the ends of the string (the logic bench does).

| margin | tt code | tt (mV) | ss_cold code | ss_cold (mV) | ff_hot code | ff_hot (mV) |
|---|---|---|---|---|---|---|
| 0 | 26 | 21.9 | 26 | 23.1 | 26 | 23.4 |
| 1 | 27 | 32.8 | 27 | 32.2 | 27 | 34.8 |
| 2 | 28 | 41.0 | 28 | 39.5 | 28 | 43.2 |
| 3 | 29 | 48.0 | 29 | 46.0 | 29 | 50.5 |
| 4 | 30 | 54.1 | 30 | 51.6 | 30 | 57.0 |
| 5 | 31 | 59.9 | 31 | 57.0 | 31 | 62.9 |
| 6 | 32 | 65.2 | 32 | 62.1 | 32 | 68.2 |
| 7 | 33 | 70.2 | 33 | 67.0 | 33 | 73.3 |
| 8 | 34 | 74.8 | 34 | 71.8 | 34 | 78.2 |
| 9 | 35 | 79.5 | 35 | 76.5 | 35 | 82.8 |
| 10 | 36 | 84.0 | 36 | 81.0 | 36 | 87.3 |
| 11 | 37 | 88.2 | 37 | 85.5 | 37 | 91.7 |
| 12 | 38 | 92.5 | 38 | 90.0 | 38 | 95.8 |
| 13 | 39 | 96.5 | 39 | 94.5 | 39 | 100.0 |
| 14 | 40 | 100.5 | 40 | 98.8 | 40 | 104.0 |
| 15 | 41 | 104.5 | 41 | 103.3 | 41 | 108.0 |
| 16 | 42 | 108.5 | 42 | 107.8 | 42 | 111.8 |
| 17 | 43 | 112.3 | 43 | 112.3 | 43 | 115.5 |
| 18 | 44 | 116.2 | 44 | 117.0 | 44 | 119.2 |
| 19 | 45 | 120.0 | 45 | 121.5 | 45 | 123.0 |
| 20 | 46 | 124.0 | 46 | 126.2 | 46 | 126.7 |
| 21 | 47 | 127.8 | 47 | 131.1 | 47 | 130.2 |
| 22 | 48 | 131.4 | 48 | 135.9 | 48 | 133.8 |
| 23 | 49 | 135.2 | 49 | 140.9 | 49 | 137.3 |
| 24 | 50 | 139.1 | 50 | 146.1 | 50 | 140.9 |
| 25 | 51 | 142.8 | 51 | 151.3 | 51 | 144.4 |
| 26 | 52 | 146.7 | 52 | 156.8 | 52 | 147.9 |
| 27 | 53 | 150.4 | 53 | 162.4 | 53 | 151.4 |
| 28 | 54 | 154.2 | 54 | 168.2 | 54 | 154.9 |
| 29 | 55 | 158.2 | 55 | 174.2 | 55 | 158.3 |
| 30 | 56 | 162.1 | 56 | 180.6 | 56 | 161.8 |
| 31 | 57 | 165.9 | 57 | 187.1 | 57 | 165.3 |

Long bursts of 20 us at 150 mV and at 400 mV each raised `detect` once and held it to
the end. It fell 4.3 to 4.5 ns after the 150 mV burst ended and 8.5 to 10.3 ns after the
400 mV burst. These records were taken with the model as it was before its fall was
fitted to the transistors, which release 6.2 to 8.2 ns after 150 mV and 12.1 to 12.2 ns
after 400 mV at code 37 (row model_release), so their release times are that older
model's and not the circuit's. `make model-records` has not been run since. The model
has nothing slower than its fall, so these records check its law and the logic, not a
slow drift of the circuit.

With the noise of the table below drawn at each decision, the model took 10^5
decisions with the input quiet and 10^5 during a 50 mV burst at each corner after a
calibration with margin 13, and `detect` never rose.


## Noise and false detects

ngspice has no periodic noise analysis and its devices are silent in transient, so the
noise is an estimate. Bench `noise` runs .noise on the bias, the extracted core, the
string at the code a calibration reaches with margin 13, and the comparator held in
reset as the load, at the quiet operating point with the input device biased. It
integrates the noise of `sq` against `vth` from 100 kHz, below which the servo and the
calibration remove it, to 10 GHz.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| noise at the comparator input (mV rms) | 1.29 | 1.25 | 1.36 |

The StrongARM's own noise during a decision is not in these figures. With the threshold
13 LSB above the quiet `sq`, less the kickback shift while listening, the quiet input
sits 41 to 60 sigma below the threshold and a 50 mV burst 29 to 38 sigma below it
(`make model-records`, which takes the model's step for 50 mV). The estimated rate of
false decisions is below 1e-100 per second at every corner, and the model, run for
10^5 decisions quiet and 10^5 at 50 mV with that noise drawn at each decision, gave no
false detect. Neighbouring decisions see correlated noise, because most of it lies
below 100 MHz, so the estimate counts decisions and bounds the number of events.


## Known limits

Each of these stands in signoff/pending with its figure.

- The model releases one clock edge before the transistors after the 400 mV burst at
  ff_hot (row model_release, 2.03 ns against 2): after a large burst `sq` keeps a tail
  from the kick that its sinks leave on `vload`, which the model does not hold.
- The comparator's offset is 17.0 mV sigma against the project's 15 mV. It is trimmed
  out with the rest of the quiet level, so it costs trim range, not accuracy.
- The comparator draws 86 uA at tt and puts 4 to 7 mV of ripple on `vth`, over the
  plan's 60 uA and 2 mV. The model bench measures its mean effect while listening.
- `vb` settles in 115 to 150 ns after `en`, against 100 ns in the plan. The first
  search decision comes about 260 ns after `en`.
- On a 400 ns supply ramp with `en` tied high, `bias_ok` rises once at tt, at 1.38 V.
  ss_cold and ff_hot have not been run. On a slow ramp from 1.2 V ff_hot trims 4 codes
  low.
- The booster's NMOS half's reference sits 62 mV under half the supply at ss_cold.
- The supply dip and the en pulse are run at tt in CI.
- With `en` low only the bias and the logic's clock are off. The squarer's and
  replica's dividers, the booster's reference and the comparator's followers stay on.
- CI passed in 1741 s on 8 cores with 182 CPU minutes, against the plan's 150.
- Not simulated: the supply drop along the core's rails (capacitance-only extraction).

## Plots

![Squelch transient at tt](squelch_tt.png)

![Threshold over corners and the mismatch run](threshold.png)

![Step on sq against the burst amplitude](step.png)

![wsq_core layout](wsq_core_layout.png)

The plots are made by `make plots` with gnuplot from the data in doc/plots/data, which
`make plot-data` takes from the out folder of a `signoff run` (doc/plots/data.tcl). The
data here comes from the CI run of debe265.
