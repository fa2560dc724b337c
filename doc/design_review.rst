Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it
and got only the requirements and the plan. They worked concrete cases through it
by hand from the kit's model files and the sky130_fd_sc_hd Liberty files. Nothing
was simulated in the review. A second reading of the plan against the
specification added R2-1 and R2-2. The first circuit's runs and one more reviewer
added DR-13 to DR-23, and a review of the changes made for them added R3-1 to
R3-6. Each fault below was fixed in the plan or in the circuit, or is listed as
open. No requirement was eased.

A test or run is named only where it exists and was run. "Not built" means the
part that would carry the test is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-01
     - The LSB followed the replica current and the step followed transistor
       output resistance, so the threshold moved about 6% per 10 mV of vb error,
       and the res/process crossings put it at 57 and 125 mV.
     - high
     - ``sq`` and ``rep`` carry a res_high_po load R_L, and the LSB is a bias
       current times a res_high_po ratio (DR-15), so vb enters the threshold at
       second order.
     - Bench ``squarer`` (DC gain, 50 and 150 mV steps) at tt, ss_cold and
       ff_hot. Row threshold_sigma (bench ``vth``). The planted fault
       tests/faults/squarer_load_short.patch draws R_L 63 um long instead of
       105 um and must fail row core_step150 of the core's configuration (bench
       ``core_step``).
   * - DR-02
     - The g'm-peak servo had no start-up. With vb at 0 its drive is pA, so
       calibration ran with M1 off.
     - high
     - vb is preset from a diode-connected unit at power-up and at each ``en``
       rise. The first circuit's servo never converged (note *g'm-peak servo
       swamped by drain-voltage error*) and was replaced (DR-16).
     - Row bias_startup (bench ``startup``: 1 ms ramp, vb from 0 and from vdd).
       The squelch bench starts with ``en`` low. The planted fault that removes
       the preset is not built.
   * - DR-03
     - The string carried current only above ``rep``, so codes 0 to 19 all
       equalled ``rep`` and a low quiet ``sq`` trimmed to a threshold near 0.
     - high
     - istr runs from ``top`` through all 64 units to ``bottom``, and ``rep``
       is tap 24 (R3-2).
     - Bench ``string``: all 64 codes, monotonic, distinct, code 24 against
       ``rep``. Row quiet_50mv.
   * - DR-04
     - The replica's mirror and sink ran at other drain voltages than the
       squarer's, so the quiet ``sq`` sat 80 to 160 mV above ``rep``.
     - high
     - The string hangs on ``rep`` and is fed by istr, so both output branches
       run at the same voltages. The booster's net rest current is held under
       0.5 uA.
     - Bench ``squarer`` prints quiet ``sq`` minus ``rep`` per corner. Bench
       ``booster`` prints the rest current. Row sq_rep_sigma (bench
       ``core_mc``) holds it in mismatch.
   * - DR-05
     - A shunt C_c of 12 to 50 pF on ``vload`` slewed for 0.7 to 3 us after
       ``en``, so the search ran on a moving ``sq``.
     - high
     - R_L lowers the replica stage gain and moves the ``rep`` pole out, so
       C_c is small. The wait and the first search step count 96 cycles.
     - Row servo_pm (bench ``servo``, ``rep`` fully loaded). Bench
       ``servo_tran`` settles ``rep`` from ``en``. Row valid_time. The planted
       fault tests/faults/ota_cc_small.patch draws C_c at a tenth of its area
       and must fail row servo_pm. A C_c times 10 fault aimed at valid_time is
       not built, because it reruns the squelch bench at every corner, about
       27 minutes of CPU.
   * - DR-06
     - At ss_cold Vtn + abs(Vtp) of the 1.8 V devices exceeds 1.62 V, so the
       tree's transmission gates settled in 0.1 to 0.2 us against 24 ns.
     - high
     - The tree uses nfet_01v8_lvt and pfet_01v8_lvt, the comparator pair is
       lvt and the OTA pair suits a 0.81 V common mode. The first circuit goes
       further than the plan: two tree levels with one-hot decoders and no hold
       capacitor (note *String settling through a six-level tree*). That change
       has not had a review of its own.
     - Bench ``string_settle`` at ss_cold (31 to 32, 0 to 63, 63 to 0). Bench
       ``comp`` decision time at ss_cold (row comp_decision).
   * - DR-07
     - valid_time timed ``ready``, a clock count, so it passed with vb stuck or
       ``vload`` slewing.
     - medium
     - ``t_valid_ns`` is printed only when the 150 mV burst at ``en`` + 500 ns
       is flagged within 10 ns and nothing fires between ``ready`` and the
       burst.
     - Row valid_time. The measurement's own tcltests check that a late
       detect withholds the figure.
   * - DR-08
     - The logic was reset only by ``en``, so with ``en`` high through power-up
       the flops came up at random while ``ready`` claimed a valid output.
     - medium
     - Reset while ``en`` or ``bias_ok`` is low, asserted at once and released
       through two flops on ``clk``.
     - The logic's Icarus tests run from ten random register states and from
       unknown states, ``en`` high, ``bias_ok`` late, each checking a full
       search. ``make supply_ramp`` powers the whole macro up with ``en``
       tied high (result in the README).
   * - DR-09
     - At ss_n40C_1v60 a 6-bit wait counter and the saturating add do not fit in
       one 2 ns cycle.
     - high
     - A Johnson ring makes a one-in-sixteen enable, and the wait, step index,
       code and add move on it as 16-cycle paths.
     - The logic's Icarus tests check 16 cycles a step. Rows logic_setup and
       logic_hold (bench ``flow``, the stock OpenROAD flow at ss_n40C_1v60,
       ss_100C_1v60 and ff_n40C_1v95 with a 5% derate) are missed by 0.15 and
       0.02 ns after four recorded attempts (note *Logic timing at
       ss_n40C_1v60*), so the planted fault that moves the add out from behind
       the enable is not built: its row already fails. The planted logic fault
       tests/faults/margin_wrap.patch (the sum wraps instead of saturating)
       must fail row logic_bench.
   * - DR-10
     - Clock power of about 20 flops at 500 MHz was not counted, nor were the
       servo's units and the load dividers.
     - medium
     - The search registers' clock is gated off while listening, and the
       budget counts every branch.
     - Rows power and power_stretch (bench ``power``, the logic as kit
       cells from the flow's own synthesis, see DR-19).
   * - DR-11
     - A registered ``detect`` left 5 ns on ``sq`` and totals of 9.4 to 9.8 ns
       against 10.
     - medium
     - ``detect`` is the latched comparator decision gated by ``ready``.
     - Row detect_time (bench ``squelch``).
   * - DR-12
     - About 43 whole-macro transients could take 11 to 43 minutes on 8 cores.
     - medium
     - Each vth sample is a short ramp after calibration that saves only the
       measured nodes.
     - The run time that .ci/run prints. Each vth sample takes about 4 to 5
       minutes of one core with steps of 50 ps at most, against about 3 in the
       plan.
   * - R2-1
     - With ``en`` high through a 1 ms supply ramp, ``bias_ok`` rose with the
       reference near 1.1 V and the whole search ran there, where the
       comparator cannot decide. Code 0 plus the margin then leaves ``detect``
       high at full supply.
     - high
     - ``bias_ok`` also waits for the supply to pass a trip point below
       1.62 V at every corner. A copy of the preset unit compares 0.57 vdd with
       the preset voltage, so the trip follows the unit's threshold.
     - Bench ``startup`` prints ``supply_trip_v`` on the 1 ms ramp at each
       corner. ``make supply_ramp`` runs the whole macro through a ramp with
       ``en`` high.
   * - R2-2
     - The PMOS diode turns M1's squared current back into a nearly linear
       voltage before R_f and C_f average it, losing much of the step.
     - medium
     - A filter capacitor sits on the diode's drain, ahead of R_f, so the
       current is averaged before the diode converts it. C_f is gone since
       (note in the squarer's comments), so R_f works into the mirror's gates. Without it the step
       fell by only 3% at tt, because the diode's and mirror's gates already
       hold the node.
     - Bench ``squarer`` at tt with and without that capacitor (note
       *Squaring loss at the PMOS diode*).

Findings from the first circuit
-------------------------------

DR-13 to DR-19 come from runs of the first circuit, DR-20 to DR-23 from a reviewer
who read the changed plan by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-13
     - ``detect`` is the latch AND ``ready``, and the latch still held the last
       search decision when ``ready`` rose. It fired in about half of all
       calibrations (15 of 30 mismatch samples at tt).
     - high
     - A final 16-cycle step: the final code is loaded, ``cmp_clr`` clears the
       latch, one gated decision is taken at the final code, then ``ready``
       rises. The wait before the search is one ring period shorter, so
       ``ready`` keeps its time.
     - Icarus cases ``rtl-last-fires``, ``rtl-last-quiet`` and
       ``rtl-last-fires-unresolved`` in tests/rtl.test. Row threshold_sigma,
       where every sample must give a threshold.
   * - DR-14
     - The quiet ``sq`` sat off ``rep`` by over 100 mV sigma with w=1 l=0.15
       units, and 7 of 30 samples trimmed to code 63.
     - high
     - Four w=2 l=0.25 units in the squarer and two in the replica, with the
       replica exactly half the squarer.
     - Row sq_rep_sigma (bench ``core_mc``, 30 samples at tt: 28.6 mV on the
       schematic, 33.3 mV on the extracted core in the CI run of 2026-12-22).
   * - DR-15
     - istr was a difference of unit currents whose mismatch was of the order of
       the difference. Thresholds spread from 74 to 148 mV.
     - high
     - istr is a sum of mirror copies of the V_GS/R current, so the LSB is a
       current times a res_high_po ratio.
     - Row lsb_mismatch (bench ``bias_mc``, 30 samples at tt).
   * - DR-16
     - The third difference of the servo units was below their mismatch and
       drain-voltage error, so the servo sat at its clamp, and the preset
       tracked the wrong way over temperature.
     - high
     - A replica unit on its own copy of M1's diode is driven by an amplifier on
       ``vb`` until its drain matches a target diode carrying nine times a mix
       of the PTAT and V_GS/R currents. A diode-connected unit presets ``vb``.
     - Rows bias_startup (bench ``startup``), bias_pm (bench ``biasloop``,
       which breaks the loop inside the bias block with two forced-source AC
       runs, because the loop never leaves the block) and bias_vb_mismatch
       (bench ``bias_mc``).
   * - DR-17
     - The threshold followed 1/(mu R): 73, 94 and 136 mV at ss_cold, tt and
       ff_hot.
     - high
     - The LSB comes from the V_GS/R current, which falls with temperature as
       the squaring gain does.
     - Row vth_corners (bench ``vth`` without mismatch at each corner, 65 to
       115 mV).
   * - DR-18
     - The vth ramp started before ``ready`` at ss_cold.
     - low
     - The ramp starts at 540 ns, 40 ns after the latest ``ready``.
     - Bench ``vth`` at ss_cold in row vth_corners.
   * - DR-19
     - The power bench with the logic as kit cells took about 55 minutes.
     - medium
     - Two runs in one command bench: the analog blocks with the logic in
       co-simulation, and the logic alone as kit cells in its listening state
       (note *Power bench too long for signoff*).
     - Rows power and power_stretch (bench ``power``).
   * - DR-20
     - At ss_cold one decision after gated edges did not finish in the 1 ns
       high phase, so a stale decision could outlive the clear.
     - high
     - The latch is cleared before the final decision, and the comparator
       decides in under 0.5 ns over 0.67 to 0.95 V at every corner.
     - Row comp_decision (bench ``comp``, both ends of the span, both signs).
       Row valid_time at ss_cold.
   * - DR-21
     - With a large offset spread the comparator's common mode followed the
       quiet ``sq`` down to 0.57 V at ss_cold.
     - high
     - The unit-area change of DR-14 keeps the inputs within about 0.67 to
       0.95 V, and the comparator's inputs are raised by PMOS followers.
     - Row comp_decision at ss_cold at 0.67 V.
   * - DR-22
     - A PTAT LSB alone moves the threshold by about -20% and +18% over
       temperature.
     - medium
     - The weights were taken from the whole-macro threshold at the three
       corners. The PTAT share came out at zero (note *String current
       weights*).
     - Row vth_corners. The crossings run (``make crossings``, recorded in
       doc/crossings.md).
   * - DR-23
     - A 1 ms supply ramp of the whole macro runs for hours.
     - medium
     - The 1 ms ramp stays on wsq_bias. The whole macro is powered up with
       ``en`` tied high on a 400 ns ramp from 0 V.
     - Bench ``startup`` in CI. ``make supply_ramp``, recorded in the README.

Review of the changes
---------------------

One reviewer read the specification, the plan and a list of the changes above
(the shorter wait and final step, the latch clear, the resized core, the
booster's own reference divider, the faster servo, the two-run power bench and
the one-row core layout). The reviewer worked by hand from the kit's models and
ran three small operating points. The project's circuits were not read.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-1
     - The final code was ``found + 1 + margin`` with ``found`` taken from the
       last decision, so the path from ``cmp`` through the saturating add to
       the code register had to close in two cycles. At ss_n40C_1v60 the add
       alone takes 3 to 6 ns.
     - high
     - Both sums, for a last decision that fires and one that does not, are
       formed a step ahead from the search registers, and the last decision
       only selects one. The path from ``cmp`` to the code is a multiplexer.
     - The Icarus tests (codes with carries across the random seeds). Row
       logic_setup is not built.
   * - R3-2
     - With ``rep`` on tap 20 and a 5 mV LSB the string reached 100 mV below
       ``rep``, 3.5 sigma of the 28.6 mV offset with nothing left for the
       comparator's offset. A part below the string's first code trimmed
       silently high.
     - high
     - ``rep`` is on tap 24, so the string reaches 24 LSB below it and 25 above
       the margin of 13. ``cal_err`` also rises when the comparator never fired.
     - Row threshold_sigma (every sample must trim and give a value). Icarus
       case of a comparator that never fires.
   * - R3-3
     - The 810 um row carries about 250 uA on its rails, so the squarer's and
       the replica's mirrors can sit at supplies several mV apart.
     - medium
     - vdd and vss are 2 um metal3 rails. A static offset from the rails is
       trimmed out like any other.
     - None: the extraction is capacitance only, so no bench shows the drop.
   * - R3-4
     - The booster's reference does not follow the quiet ``sq`` of a part with
       a large offset, so such a part sees a different load at its threshold.
     - medium
     - None yet. The spread it causes is inside the threshold's mismatch run.
     - Row threshold_sigma. Release time on the extreme samples is not run.
   * - R3-5
     - Long res_high_po are drawn as 25 um pieces. Each piece adds two contact
       heads, so R_L is about 4.5% higher on the extracted core than in the
       schematic, and LVS passes.
     - low
     - None. The whole-macro benches simulate the extracted core, which holds
       the heads. The schematic block benches read the one-piece values.
     - Bench ``core_step`` on the schematic and on the extracted core.
   * - R3-6
     - A short low pulse on ``en`` may leave the delay in ``bias_ok`` charged, so
       the search could start before the bias and servo have settled.
     - low
     - None yet.
     - Not built: a squelch run with ``en`` low for 5 to 20 ns.

The reviewer found the clear and the final decision, an unresolved search
decision, an ``en`` fall at any point, the settling before the first decision,
``en`` to ``ready`` at every corner, the headroom at ss_cold, the gate-bias time
constant, the booster's divider, the servo's margin at the crossings, the power
method and the common centroid sound.

Review of the model and the closing of the logic
------------------------------------------------

The model, its characterisation and the changes made to close the logic's timing
(the tick and the comparator's enable decoded into flops, a clock gate of its own for
the search registers, the constraints of the flow) were read by one more reviewer, who
had only the specification and the plan. The reviewer ran Icarus benches of their own
with a comparator on the pin's clock and the logic behind a tree delay, and ran neither
ngspice nor the flow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4-1
     - ``cmp_en`` was high for one cycle. The comparator takes ``clk`` at the
       pin, and at ss_n40C_1v60 the tree and the flop bring ``cmp_en`` to its
       enable latch 1.9 to 2.4 ns after the edge, right at the next closing
       edge. With ``cmp_en`` arriving 2.0 to 2.1 ns late, 8 of 81 cases trimmed
       to a wrong code without ``cal_err``, and some took no decision at all.
     - high
     - ``cmp_en`` is high for two cycles, so the latch sees a steady high at one
       closing edge for any arrival between the aperture and 4 ns. The last
       decision still falls two or three edges before the tick.
     - The reviewer's sweep of the arrival from 0 to 4 ns passed 81 of 81 with
       the change. The project's Icarus tests check two decisions a step.
       No bench of the project runs the logic behind a tree delay (listed as
       open, ``comparator_clock``).
   * - R4-2
     - The hold exception on ``cmp`` into the search registers put the check on
       the launch edge, about 1 ns short at ss, which the flow could mend only
       with delay on ``cmp`` and so on ``detect``.
     - medium
     - The search registers clock 13 cycles away from any decision, so ``cmp``
       has no hold check into them.
     - Bench ``flow``.
   * - R4-3
     - The comparator's offset was measured with a decision every cycle and
       applied to the search, and the search window began 3 ns after a step of
       26 codes, against 24 ns for the string to settle. Either can move the
       model's code from the transistors', one code being about 4 mV at the
       input.
     - medium
     - The offset is measured with two decisions every 32 ns, as in the search,
       and the search window starts 23.5 ns after the step. The bench prints
       both codes.
     - Bench ``model`` (row model_vth).
   * - R4-4
     - The margin sweep on the model reported margin 0 as a threshold of 0 mV,
       where ``detect`` already fires with the input quiet.
     - low
     - Such a margin is reported as firing quiet.
     - ``make model-records``.
   * - R4-5
     - The margin sweep holds the quiet level, so it never reaches the ends of
       the string, saturation or ``cal_err``.
     - low
     - None in the records. The logic bench sweeps the quiet level over the
       whole string and past both ends.
     - Row logic_bench.
   * - R4-6
     - The long-burst record cannot fail, because the model has nothing slower
       than its recovery time constant.
     - low
     - The datasheet labels it a check of the model's own law.
     - ``make model-records``.
   * - R4-7
     - A comparator that stops at code 1 trims correctly but raises ``cal_err``,
       the same as one that stops at every code, because code 0 is never tested.
     - low
     - None. ``cal_err`` means that the search left the string at either end,
       as the pin table says.
     - Logic bench, quiet level at taps 0 and 1.
   * - R4-8
     - ``margin`` feeds the search registers unregistered, so a write near the
       final step could give any mix of two sums.
     - low
     - None. ``margin`` must be static while ``en`` is high, as the pin table
       says.
     - None.
   * - R4-9
     - The model's law is fitted on bursts that bracket the compared threshold,
       so model_vth checks the code choice and the scaling more than a
       prediction, while the margin sweep reaches below 70 and above 150 mV.
     - low
     - None yet.
     - Not built: transistor thresholds at margins 4 and 28 against the model.

The reviewer found the reset release and the first tick, ``en`` falling at every
point (5163 cases), ``bias_ok`` falling while listening, both clock gates around the
rise of ``ready``, a decision one edge late clear of the closing edge, the 16-cycle and
two-cycle exceptions, an undecided comparator, saturation, the bound on ``detect`` and
the model's arithmetic sound.

Review of the first version as built
------------------------------------

The first version was read and run as it landed, on a clean clone with an empty
HOME, by two reviewers who had the specification and the plan. A third reviewer
then read the plan for the second version. DR-24 to DR-36 come from the first two
and DR-37 to DR-41 from the third. Rows named here are in
signoff/wensquelch.toml, and "not built" means that the part which carries the
test belongs to the second version and is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-24
     - Three of the four 150 mV bursts of the squelch bench started 30 to 35 ns
       after the one before, with ``sq`` still 8 to 12 mV above rest, so
       detect_time could read one comparator edge early. The model bench read
       its step bases on the same tails.
     - high
     - Every burst starts at least 150 ns after the one before has ended. The
       squelch measurement refuses a burst whose ``sq`` is more than 2 mV off
       the quiet level, and the model bench refuses a step whose base is.
     - Rows detect_time and model_vth. Tests in tests/measure.test and
       tests/model.test with a burst on a tail.
   * - DR-25
     - threshold_sigma passed with one bad sample, and a threshold under 50 mV
       read as 50 to 55 mV because the ramp opened with a step to 50 mV.
       ``cal_err`` was never looked at.
     - high
     - The ramp starts at 20 mV. A sample whose ``detect`` rises within 10 ns of
       the ramp's start, or whose ``cal_err`` rises, gives no value and fails.
       Row vth_samples holds every sample to 65 to 115 mV.
     - Rows threshold_sigma and vth_samples. Tests of a rise at the ramp's
       start and of ``cal_err``.
   * - DR-26
     - servo_pm runs on the blocks' schematics with ideal bias currents, while
       the datasheet said extracted core.
     - medium
     - The datasheet says what the probe runs on. Bench ``servo_step`` steps
       ``vcm`` by 15 mV through the extracted core with the real bias and the
       macro's load on ``rep``.
     - Rows servo_step_overshoot (15 %) and servo_step_settling (100 ns).
   * - DR-27
     - quiet_50mv counted rises of ``detect`` and read 0 on a macro that never
       listened.
     - medium
     - false_detects is printed only when ``ready`` was high and ``cal_err``
       low through the burst and every 150 mV burst of the run was flagged.
     - Row quiet_50mv. Tests of a run without ``ready``, with ``cal_err`` and
       with a missed 150 mV burst.
   * - DR-28
     - The model's release was never compared with the transistors' (4.3 against
       7.4 to 9.4 ns after 150 mV).
     - medium
     - The model's fall passes a lag ahead of its fall time, both fitted to the
       150 mV step, and its law takes a knee set by the 400 mV step (note *Model
       release against the transistors*). The model bench runs model and
       transistors on the same bursts at code 37.
     - Row model_release (2 ns). Tests of the fits in tests/model.test.
   * - DR-29
     - With ``en`` low the dividers, the booster's reference and the
       comparator's followers stay on: 92 uA at tt.
     - high
     - Every analog branch switched by the internal enable, ``vload`` clamped.
       Today the internal enable switches the bias and the logic's clock.
     - Not built (power_down).
   * - DR-30
     - A part with a large offset starts its booster near onset, so a 150 mV
       step compresses at ss_cold.
     - medium
     - The booster's reference follows the quiet ``sq``.
     - Not built (offset_corner).
   * - DR-31
     - The trim reaches about 2.7 sigma below ``rep`` at ff_hot, so about 1 part
       in 200 ends in ``cal_err``.
     - medium
     - 7 sigma_comb / LSB_min + M_default <= 62.
     - Not built (trim_range).
   * - DR-32
     - A short low pulse on ``en`` restarted the search without the bias delays.
     - medium
     - ``en`` drives only a 4 ns filter and a Schmitt trigger into a latch,
       en_int, the one internal enable of the bias and the logic. Once it has
       fallen it rises again only when the preset and ``bias_ok`` delay
       capacitors are empty (note *Short en pulse restarting the logic
       without the bias delays*).
     - Rows en_pulse and en_pulse_partial at tt, pulses of 5 and 100 ns.
       ``make en_pulse`` sweeps the width across the edge at every corner.
   * - DR-33
     - logic_setup missed by 0.21 ns at ss_n40C_1v60, and the comparator took
       ``clk`` at the pin while ``cmp_en`` came through the tree with no bench
       running the late case.
     - high
     - The logic's clock enters through a kept NAND with en_int. The ring, the
       wait and the search run on ``clk`` divided by two, ``cmp_en`` and
       ``cmp_clr`` are timed against the pin clock with the tree counted, and
       the co-simulation delays the logic's clock by logic_tree_delay.
     - Rows logic_setup, logic_hold and logic_route. Rows late_tree and
       late_tree_valid (the squelch run at ss_cold with the logic 2.57 ns
       late).
   * - DR-34
     - The single-ended squarer passes the linear term, so NRZ data drops
       ``detect`` at 150 mV and fires at 50 mV at ff_hot.
     - high
     - Differential input with two halves.
     - Not built (diff_input).
   * - DR-35
     - CI took 3832 s on 8 cores.
     - medium
     - Free time steps while the input is quiet and KLU in the long decks, a
       vth sample under 2.5 CPU minutes, the kit-cell power run on 0.5 ns
       steps, the two configurations side by side, and the model's corners
       side by side under its planted fault.
     - The time that .ci/run prints for each configuration.
   * - DR-36
     - With the quiet level above the string ``detect`` stayed high with
       ``cal_err``.
     - medium
     - ``detect`` is held low while ``cal_err`` is high.
     - Row logic_bench, quiet level above the top and below the bottom of the
       string. Icarus tests in tests/rtl.
   * - DR-37
     - A kit clock-gate cell as the first stage on ``clk`` draws about 7 uA
       with ``en`` low.
     - high
     - A static NAND with the internal enable at the logic's pin, kept by the
       flow. The comparator's own NAND belongs to the second version.
     - Icarus test that the logic's clock does not toggle with en_int low.
       power_down is not built.
   * - DR-38
     - ``rep``'s pole is 3.7 to 5.6 ns against 1.5 ns for ``sq``, so a
       common-mode burst runs ``sq`` ahead of ``vth`` in differential mode.
     - high
     - ``rep``'s pole matched to that of ``sq``.
     - Not built (diff_input).
   * - DR-39
     - The trim rule needs 72 codes at ff_hot against 62.
     - medium
     - As DR-31.
     - Not built (trim_range).
   * - DR-40
     - An ``en`` pulse near the filter's width can clamp part of the macro
       while ``ready`` stays high.
     - high
     - One latched internal enable for the bias and the logic. The other
       blocks take it with their power-down in the second version.
     - As DR-32.
   * - DR-41
     - The added benches would take CI to 75 minutes.
     - medium
     - As DR-35.
     - As DR-35.

Review of the second version's first part as built
--------------------------------------------------

One reviewer read the specification, the plan and the project as built for the
divided search clock, the internal enable, the measurements' new rules and the
model's release. The reviewer ran Icarus benches of their own on the logic (the
logic's clock delayed by 0 to 4 ns in 0.1 ns steps against a comparator on the pin's
clock, and drops of ``en_int`` or ``bias_ok`` at 110 points of a calibration) and fed
edited records to the measurement. No ngspice run was made, so the latch in the bias
was read, not simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R5-1
     - The release after 400 mV was read at the first fall of ``detect``. A
       record whose ``detect`` fell 4 ns after the burst, rose again and fell
       for good 49 ns after it gave 4.55 ns and ok.
     - medium
     - The release is the last fall within 45 ns of the burst's end, and a
       ``detect`` still high then gives no figure. A record that ends sooner
       fails.
     - tests/measure.test: a release that chatters, one stuck high, a record
       that ends too soon.
   * - R5-2
     - ``nan`` and ``inf`` passed as numbers, so a record with ``nan`` in
       ``detect`` during the 50 mV burst gave no false detect.
     - low
     - The record reader and the figures of the command benches take only
       plain decimal numbers.
     - tests/measure.test and tests/model.test, a ``nan`` in each.
   * - R5-3
     - The 50 mV burst's length was never checked, so a deck that held it for
       20 ns still counted false detects.
     - low
     - false_detects is withheld unless the burst lasts 199 ns or more.
     - tests/measure.test, a 20 ns burst.
   * - R5-4
     - The late-tree squelch deck held 1.4 ns against the 2.44 to 2.57 ns that
       the flow reports at ss_n40C_1v60, and no row read it.
     - medium
     - The deck takes 2.57 ns, the latest search register, and rows late_tree
       and late_tree_valid read it at ss_cold.
     - Rows late_tree and late_tree_valid.
   * - R5-5
     - The model refused a ``detect`` within 5 ns of its ramp's first point,
       the transistor measurement within 10 ns of the ramp's 10 mV crossing.
     - low
     - The model takes the same rule, from the same crossing.
     - tests/model.test, the envelope's start.

The reviewer found the late comparator decisions at every delay from 0 to 4 ns (codes,
``cal_err`` and a low ``detect`` after ``ready`` right in every case), every drop of
``en_int`` or ``bias_ok`` during the wait, the search, the final step and listening
(each a full recalibration), the final step's decode of ``cmp_en`` and ``cmp_clr``, the
saturating sum, the constraints and the flow's hooks sound on reading or in their
benches. The shorter wait than the plan's timing table is as recorded in the note
*Stale comparator decision at ready*.

Findings on the second version's first part
-------------------------------------------

The first part of the second version was run on a clean clone with an empty HOME and
read by two reviewers, one working by hand and one feeding edited records to the
measurements, with a few runs outside the benches at the three corners. DR-42 to
DR-52 are their findings in our words. Figures marked as estimates are hand
calculations. The fixes below were built and run as the last column says; each run
is a ``signoff sim`` at the corner named, on the schematic blocks with the extracted
core, unless the CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-42
     - CI on a clean clone failed after 4885 s. Sixteen whole-macro runs and two
       core runs shared 8 cores, so the squelch, model and power runs and the core's
       step bench passed signoff's 30-minute time-out, and the run took 496 CPU
       minutes. The core's DC sweep needed gmin stepping at each of 601 points.
     - high
     - The configurations run one after the other on every core, the whole macro
       first, so no more simulations run than cores. The comparator's mismatch
       steps are held to 20 ps, which gave the same offsets as 10 ps. The core's
       g'm sweep is a slow transient ramp. The planted load fault is aimed at the
       core's step row, because a fault reruns its row at every corner and the
       model bench takes minutes a corner. The threshold runs end once ``detect``
       rises, the comparator's offset runs once it trips, the kit-cell logic runs
       on KLU, and the rows of the long whole-macro runs come first, because
       signoff hands runs out in the order of the rows.
       ``.ci/run`` prints the wall and CPU minutes of each configuration and of the
       whole run. Device bypass was tried and refused, because it moved the quiet
       ``sq`` by 2.4 mV (note *CI CPU time*).
     - The CPU and wall minutes that ``.ci/run`` prints.
   * - DR-43
     - The booster's diodes sat on a fixed divider, so a part with a positive
       offset started near the PMOS side's onset, lost part of each step, and
       trimmed high (samples at 118.4 and 129.1 mV).
     - high
     - The PMOS half hangs from a copy of ``vth`` made by a matched NMOS follower
       and diode, so its onset sits a fixed distance above each part's own quiet
       level. The NMOS half stays on its divider. During the search the booster
       pulls ``sq`` down by 3.8 mV at most with ``vth`` at the first tap above it
       (plus 3 sigma, ff_hot), under one LSB.
     - Rows offset_detect and offset_release at ss_cold and ff_hot (bench
       ``offset_corner``, plus and minus 3 sigma of the combined offset: 7.51 and
       7.27 ns, 13.47 and 11.35 ns). vth_samples and threshold_sigma in the CI
       run. The added devices change every sample's mismatch draws, so the old
       samples 7 and 15 could not be run again as the same parts.
   * - DR-44
     - A dip of vdd below the supply trip left ``en_int`` high, so the search ran
       again on an unsettled ``vb`` without the preset or the delays.
     - medium
     - A second latch, set by a low supply trip or reference once ``en_late`` is
       high, holds ``en_int`` low and keeps the reference and the trip powered
       until the supply is back above the trip. The preset and both delays then
       run in full.
     - Rows supply_dip and supply_dip_quiet at tt (bench ``dip``: ready back
       457 ns after the supply, code 38 before and 37 after; the old bias gives
       ok 0). ``make dip_corners`` at ss_cold and ff_hot and ``make supply_slow``
       at the same corners, recorded in the README.
   * - DR-45
     - en_pulse took a recalibration to the wrong code as full and sent no 50 mV
       burst after a pulse.
     - medium
     - A full recalibration lands within one code of the code before. Each pulse
       is followed by a 50 mV and then a 150 mV burst, each from rest, and
       false detects are counted only when that 150 mV burst is flagged. The
       order asked for (150, 50, 150 mV) took 6.9 CPU minutes, so the first
       150 mV burst was left out.
     - tests/en_pulse.test (38 to 36, 38 to 30, a fire in the 50 mV burst, ``sq``
       off rest). Rows en_pulse, en_pulse_partial and en_pulse_quiet at tt.
   * - DR-46
     - A macro that went deaf after the last 150 mV burst still gave no false
       detect, and an unflagged 400 mV burst only withheld its release.
     - medium
     - A 150 mV burst from rest follows the 50 mV burst and must be flagged
       before ``false_detects`` is printed. An unflagged 400 mV burst clears ok.
     - tests/measure.test (deaf after the last burst, 400 mV missed). Rows
       quiet_50mv, function and late_tree.
   * - DR-47
     - ``detect`` on a quiet input was counted only before the first burst, and
       the deck stopped 47.5 ns after the 400 mV burst.
     - medium
     - Every quiet stretch after ``ready`` is counted, each burst and its release
       window aside, and the run goes 150 ns past the 400 mV burst.
     - tests/measure.test (a fire between bursts, a return after the release,
       stuck high). Row quiet_input at every corner.
   * - DR-48
     - The threshold ramp fell from 140 mV to 0 inside the window, so a rise
       during the fall read about 70 mV.
     - medium
     - The ramp goes to 160 mV, and a ``detect`` that rises after its peak gives
       no value.
     - tests/measure.test (a rise during the fall). Rows threshold_sigma and
       vth_samples.
   * - DR-49
     - servo_step allowed 15% overshoot, about 53 degrees, read its final value
       200 to 300 ns after the step and did not bound the drift before it.
     - low
     - The run goes 2 us past the step with the final value from its last
       100 ns. Overshoot is held to 13% and the drift to 0.5 mV.
     - Rows servo_step_overshoot_55, servo_step_drift and servo_step_settling
       (5.8 %, 0.0003 mV and 22.2 ns at tt).
   * - DR-50
     - The carrier was five times the clock and both started at zero, so every
       decision saw the same carrier phase.
     - medium
     - The carrier runs 5000 ppm below 2.5 GHz in the shared fixture, as with
       spread-spectrum clocking, so its phase slips 9 degrees a clock period.
     - squelch, squelch_late, vth, en_pulse, dip and the model bench. The
       differential bench is not built.
   * - DR-51
     - The power bench's kit-cell logic is the synthesis netlist, without the
       clock tree or routed wire load.
     - low
     - Not built. It comes with the top-level assembly.
     - Not built.
   * - DR-52
     - late_tree checked only the first 150 mV burst's hold, the model bench read
       the release at the first fall of ``cmp``, and the detect time counted from
       the envelope's half-peak.
     - low
     - Every burst's hold is checked, the model takes the last fall within 45 ns,
       and the time counts from the envelope's start.
     - tests/measure.test and tests/model.test (the last fall of ``cmp`` in
       ngspice).

Review of the booster's copy of vth and the dip latch
-----------------------------------------------------

One reviewer read the specification, the plan and the project as built for the
booster's PMOS half on the copy of ``vth`` and the ``dip`` latch in the bias, and ran
nine ``signoff sim`` runs of benches of their own (bias, core and string, or the
whole macro) at tt and ss_cold, with the extracted core and no mismatch. ff_hot, the
follower's mismatch and ``en`` toggling while listening were not run. None of the
fixes below is built yet; each open case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R6-1
     - A dip to 1.0 V with 1 ns edges at ss_cold trips the supply only once vdd
       is at 1.0 V, where the ``dip`` inverter charges its 32 fF to 0.3 V. ``dipn``
       clears ``en_int``, but the hold is lost when ``en_late`` falls, and
       ``en_int`` sets again 292 ns later with vdd still at 1.0 V, so the delays
       run partly in the dip. Whole macro, 450 ns dip: ``ready`` back 426 ns after
       the supply against the 457 ns of a full wait and search, ok 0.
     - medium
     - Not built. Hold the latch on a fast cross-coupled pair on ``dipn`` and
       keep the capacitor on the release path into ``ref_on`` alone, or give the
       ``dip`` inverter a stronger pull-up.
     - Open (dip_fast_edges). The bench ``dip`` has 20 ns edges, where ``dip``
       sets at about 1.3 V and the hold works at every corner.
   * - R6-2
     - During the wait the code is 0 and the booster holds ``sq`` 52.6 mV under
       rest. When ``vth`` steps up, ``pcopy`` charges only from the copy diode's
       1.9 uA and lags by 124 mV 29 ns later, so ``sq`` is still 3.7 mV
       (0.66 LSB) low at the first decision (ss_cold, quiet ``sq`` at 2.5 sigma,
       code stepped from 0 to 60). A part whose quiet level sits within 4 mV
       above the first tap tested would trim one code low. A search ending on a
       wrong code was not run.
     - low
     - Not built. Present code 32 or the last trim during the wait, and give
       ``pcopy`` a larger pull-up.
     - Open (booster_copy_slew).
   * - R6-3
     - At code 60 and ss_cold ``pcopy`` sits only 1.5 mV above ``vth``, where the
       follower's comment gave 15 to 39 mV over the corners, so the PMOS onset
       is 13 mV nearer the quiet ``sq`` on exactly the parts with a large
       positive offset. At that hand-set code, 5 codes above a real trim, a
       150 mV burst crossed ``vth`` in 6.25 ns.
     - low
     - The comment now gives the figure at the trimmed code and at code 60.
       offset_corner trims by operating points, so it does not show the copy at
       a searched code.
     - Open (booster_copy_high_code): offset_corner with a transient search.
   * - R6-4
     - A flat dip of 1 to 2 ns to 1.0 V does not trip the supply but swings
       ``vb`` by -110 and +40 mV, with ``ready`` staying high. Whether a false
       ``detect`` follows was not run.
     - low
     - None yet.
     - Not shown.
   * - R6-5
     - The bias's supply current with ``en`` low read 0.12 uA at tt on a ringing
       transient meter, against the plan's 0.1 uA; the dip latch's note gives
       53 nA from a settled run.
     - low
     - To be settled by an operating point with ``en`` low, with the power-down
       bench.
     - Not shown; the power_down item covers it.

The reviewer found sound: dips of 4 to 50 ns and of 200 ns to 0.6 V and to 0 V at tt
and ss_cold (``en_int`` cleared, the full delays run, the latch never stuck), ``en``
falling and rising during a 1 us dip, the copy node after a 400 mV burst (kicked
10.9 mV, back within 60 ns) and the sign of the first search decision with the
booster's pull at code 0.
