=============
Design review
=============

1. Scope
========

The design review of the architecture found eight faults in the plan before design work began. A second review found four more cases by reading the plan and the specification, the plan was changed for them, and the change was reviewed once more. A third review measured the drawn OTA and comparator against the loop. Each finding that held is given below with its failing case, its severity, its fix or the reason for none, and the test, report figure or run that covers it. A finding whose part is not built yet says so and names its row in ``signoff/pending``.

Figures of the sizing report are printed by ``make sizing`` and are cited by the section of the report. The figures and section numbers of sections 2 to 5 below are those of ``make sizing``, the loop-model scripts and the sign-off runs at commit a7521bb, before the comparator was redrawn; sections 6 and 7 give those of the redrawn comparator, and section 8 those of the OTA on its budget. The loop-model scripts are run from the repository root as ``PYTHONPATH=. python3 doc/runs/model_cases.py`` (the changed plan, on the design inputs and the sizes that ``make sizing`` writes) and ``PYTHONPATH=. python3 doc/runs/second_review.py`` (the cases as they were found, on the model's own defaults of ±50 mV).

2. First review
===============

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 0 dBFS tone needs 257 codes around the release point, so an 8-bit counter that wraps loses the tone (9.5 dB of SFDR), and the threshold divider draws 2 mV from each 10 kOhm reference source.
     - high
     - The counter wraps and the readout unwraps it, refusing a step of 64 counts or more. The sfdr bench releases ``rst`` at a zero crossing, and the sizing takes the LSB from the reference at the bottom plates.
     - Unwrap tests in ``tests/test_spectrum.py``. The sfdr row is not built yet.
   * - 2
     - The OTA offset adds the same charge to every event, so 1 mV of offset against a 100 mV reference gives about 41 dB of SFDR, and no corner bench sees it.
     - high
     - Input offset storage in the OTA, refreshed during ``rst``, and the binding row step_asymmetry.
     - The loop model at the design point (``python3 -m retrack.model --samples 4096 --offset-mv 1``) gives 53.6 dB with the drift line removed and 13.2 dB raw, against 63.9 dB at ``--offset-mv 0``. ``test_raw_sfdr_falls_and_drift_grows_with_offset`` in ``tests/test_loop.py`` holds the trend. fe_ota and the step_error bench are not built yet.
   * - 3
     - Halving the OTA input pair W cannot fail the gain row, because the pair runs in weak inversion.
     - medium
     - None. The fault stays in the list and the sizing report predicts its effect. The OTA is never sized toward 40 dB to catch it.
     - The sizing report (``make sizing``, section 14) predicts a gain change of -0.13 to -0.21 dB across the corners. In ``signoff run signoff/tracking_frontend.toml`` the extracted DC gain moves by -0.01 to +0.34 dB, but the fault is caught by ota_ac's copy started from ``en`` with ideal references, which gives 24.2 dB at tt because its OTA has not started (1.71 uA 38 us after ``en``) and 33.7 dB at ss_cold (finding 61).
   * - 4
     - ABAB/BABA has a zero centroid error over the array, so a rule on the whole array accepts it.
     - high
     - The placement report also gives the error of each row and rejects a drawn pattern that differs from the one asked for.
     - ``tests/test_place.py`` and ``tests/test_devices.py`` in both orders. The abab_pattern fault comes with fe_ota.
   * - 5
     - PMOS pseudo-resistors fall to about 80 MOhm at ff_hot, so start-up takes far longer than 20 us and the SFDR falls to about 45 dB.
     - high
     - NMOS lvt pairs with the body at ``vss``, stacked where needed, with at least 10 GOhm at every corner. Sizes without a valid model are refused by the generators.
     - ``tests/test_tech.py`` refuses the model gaps. The sizing report (``make sizing``, section 7) gives 80.95, 52405.52 and 6.80 TOhm for one NMOS lvt pair of 0.42/1 at tt, ss_cold and ff_hot, and ``test_pseudo_resistance_of_the_chosen_stack_two_ways`` in ``tests/test_sizing.py`` checks the ff_hot figure with a second run.
   * - 6
     - PMOS leakage at ff_hot uses up the static current margin.
     - high
     - Every logic, driver and power-down PMOS is drawn at L of 1 um or more, and drivers are shared per phase.
     - The leakage line of the sizing report (``make sizing``, section 13, 0.066 uA at ff_hot for 13 um of each type) and ``tests/test_sizing.py``. The static row is not built yet.
   * - 7
     - Forced up steps walk the output out of the window, so finite gain reads as C2 mismatch.
     - medium
     - The step_error bench forces an up and a down event from the window centre for each capacitor.
     - Not built yet (the step_error bench).
   * - 8
     - The CI time budget did not close.
     - high
     - The sfdr run is bounded by count, the C2 fault aims at the corner row, and ``.ci/run`` prints the time of each part.
     - The times that ``.ci/run`` prints.

3. Second review
================

The second review found four cases by reading the plan, and the plan was changed for each of them. The table below gives the fix of the changed plan and what covers each case now. The numbers are those of findings 9 to 12 of the design review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The comparator window equals one step. With INC at +40 mV and DEC at -40 mV against a 100 mV step, a still input near a trip point makes the loop toggle between INC and DEC without end. ``second_review.py`` gives 425 events in 2 ms for the ±40 mV case and 1 event at ±50 mV. The same command gave 739 events before the model held every transfer for the 500 ns wait of the changed phase generator, and the edge and level rules give the same count.
     - high
     - Thresholds at ±65 mV, a window of 1.3 output LSB, with comparators designed for 0.1 LSB of residual offset at 3 sigma. Finding 13 sets the value.
     - The sizing report (``make sizing``, section 12) gives trip points of ±64.7 to ±65.4 mV and a limit-cycle margin of +7.9 to +9.3 mV across the corners. ``model_cases.py`` gives no event after settling in all eight idle runs, with the comparator errors at ±0.1 LSB in both orders, and 925 events at trip points of ±40 mV with the old ±50 mV thresholds and no offset residue. ``test_idle_input_still_with_thresholds_at_65_mv``, ``test_idle_input_toggles_with_trip_points_at_40_mv`` and ``test_idle_window_limit_against_hand_value`` in ``tests/test_loop.py`` hold both cases. The idle_window bench is not built yet (row ``unbuilt:cell:tracking_frontend``).
   * - 10
     - Slow signals are lost through the leak across Cf. At the old 10 GOhm a 5 V/s ramp held for 20 ms, the peak slope of a full-scale 2 Hz tone, gives 27 of its 32 events (``second_review.py``).
     - high
     - The lowest signal frequency is 10 Hz and a wake-up tracks for at most 100 ms, both design inputs. R times Cf must be at least 60 ms and the coupling time constant at least 300 ms at every corner. Finding 16 sets the values.
     - The sizing report (``make sizing``, section 7) gives R times Cf of 4294.1, 3214940.0 and 309.3 ms and coupling time constants of 232552.4, 176814735.9 and 6655.1 ms at tt, ss_cold and ff_hot, with the off channel of the comparator's reset gate beside the pseudo-resistor. ``model_cases.py`` gives 0.20 to 0.21 LSB of loss on a full-scale 10 Hz tone over 100 ms across the corners, against 0.20 LSB with no leak and the study bound of 0.5 LSB. The slow_tone bench is not built yet (row ``unbuilt:cell:tracking_frontend``).
   * - 11
     - Offset storage in series with the OTA inputs leaves the gates without a DC path during tracking, so the stored offset and the common mode of the gates drift with leakage for as long as tracking lasts, and no bench runs long enough to see it.
     - high
     - The main input pair stays on the summing nodes, biased by the pseudo-resistors. An auxiliary nulling pair holds the null on storage capacitors that are refreshed during ``rst`` at every wake-up, and its droop reaches the summing nodes divided by gm_main / gm_aux.
     - The sizing report (``make sizing``, sections 5 and 6) gives an auxiliary path gain of 47.8 to 49.1 dB at the null, a nulled residue of 22.3 to 25.7 uV (16.3 uV at 3 sigma over 40 ngspice samples at tt), 30 storage units (1364.5 fF at ff_hot) and a droop of 45.7 uV at the summing nodes in 100 ms. The offset residue of 0.3887 mV that ``model_cases.py`` takes from the sizes also holds the frozen noise and the release injection, and the injection estimate of 257.8 uV misses its bound (finding 14). fe_ota draws 32 units, and the ota_null row measures the residue on its extracted netlist (finding 25).
   * - 12
     - A 3 LSB step leaves INC asserted after one packet, and a phase generator that acts only on edges sends no second packet, so the count stays 2 LSB short.
     - medium
     - The phase generator acts on the level of INC and DEC and fires again after a wait that covers the comparator delay and the OTA's return inside the window at every corner (finding 23).
     - The sizing report (``make sizing``, sections 10 and 11) gives a repeat wait of 590 ns (finding 23). ``model_cases.py`` works off steps of +3 and -3 LSB in 5 and 3 events with no count error 5 us after the step under the level rule, and leaves errors of -2 and +2 LSB under the edge rule. ``test_level_rule_works_off_a_3_lsb_step``, ``test_edge_rule_stalls_on_a_3_lsb_step`` and ``test_repeat_wait_sets_the_burst_rate`` in ``tests/test_loop.py`` hold both rules. The phase generator in ``digital/`` and the step_burst bench are not built yet (row ``unbuilt:cell:tracking_frontend``).

4. Review of the change
=======================

The design review records a further review of the changed plan. Its findings 9 to 12 are the cases of section 3, and the others are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A wide window pushes the tracking error past the startup limit. With ±80 mV thresholds and an OTA gain of 40 to 46 dB, the peak error of the -6 dBFS startup tone exceeds 1 LSB, and a comparator offset at the row's limit of ±0.25 LSB adds to it. At that limit no half-window both avoids a limit cycle and keeps the error within 1 LSB.
     - high
     - Thresholds at ±65 mV, comparators designed for 0.1 LSB at 3 sigma, an OTA gain of 60 dB or more and a coupling division of 0.95 or more at every corner. The rows of the specification are unchanged.
     - The sizing report (``make sizing``) gives an OTA gain of 61.1 to 63.8 dB from the tables and 61.6 to 64.2 dB from ngspice (sections 4 and 5), a division of 0.9505 to 0.9606 with 55 units of Chp (section 3), and a peak tracking error of 1.22 to 1.23 LSB with a limit-cycle margin of +7.9 to +9.3 mV (section 12), where the settling lag of finding 24 and the loop delay of 371 ns with the drawn comparator take 0.45 LSB. ``model_cases.py`` gives 1.11 and 0.90 LSB over the first 0.25 ms of the startup tone and 3.24 and 3.02 LSB over 2 ms, because the count drift of the 0.3887 mV offset residue (finding 17) adds to the error as the events accumulate. The case stays open until the startup bench states how it treats that drift or the residue is made smaller. ``test_startup_error_of_the_design_case`` and ``test_startup_error_of_an_ideal_loop_against_hand_value`` in ``tests/test_loop.py`` cover the first 0.25 ms only. The startup bench is not built yet (row ``unbuilt:cell:tracking_frontend``).
   * - 14
     - An NMOS release switch cannot pass the summing-node common mode at ss_cold, where the 1.14 V supply leaves it almost no gate drive, so the nulling loop does not settle within the 4 us of ``rst`` and the offset stays un-nulled.
     - high
     - Transmission gates with a pfet_01v8_lvt of L of 0.35 um or more, whose junction leakage partly cancels that of the NMOS.
     - The sizing report (``make sizing``, section 6) gives a gate of an nfet_01v8_lvt of 0.42/0.15 beside a pfet_01v8_lvt of 6/1 (finding 18), with 166.0 kOhm at ss_cold, a nulling loop time constant of 316.7 to 389.5 ns, settling to a tenth of the residue bound within 2.22 us at every corner, and a gate leakage of -0.008 pA at ff_hot. Section 15 lists two bounds missed, the on-resistance above the 22.8 kOhm that keeps the nulling loop damped and the release injection estimate of 258 uV against 100 uV (row ``unbuilt:study:hand_sizing``). fe_ota draws these gates, and the ota_null row gives the summing-node residue on the extracted netlist over 40 samples 100 us after the release (finding 25). ``test_nulled_output_matches_offset_over_auxiliary_gain`` in ``tests/test_ota_benches.py`` holds the nulled output of one sample against its offset over one plus its auxiliary gain (9.88 uV against 9.80 uV at seed 7).
   * - 15
     - The step bench read a doubled and gain-dependent asymmetry. With one up-down pair per capacitor, half the sum of the residues is twice the per-event charge, and the second event of each pair starts one step off the centre, so finite OTA gain adds a term that the loop does not have.
     - high
     - Four event pairs, each capacitor up then down and down then up. The mismatch is (P1 - P2 - P3 + P4) / 4 and the per-event charge is (P1 + P2 + P3 + P4) / 8, both free of the finite-gain term.
     - Not built yet (the step_error bench, rows ``tracking_frontend:spec:step_asymmetry`` and ``unbuilt:cell:tracking_frontend``). No unit test or model run covers the four-pair readout yet.
   * - 16
     - Two forgetting paths double the slow-tone loss. The coupling network forgets the same mean error as the path across Cf, so with both time constants at 30 ms a full-scale 10 Hz tone loses well above what the Cf path alone loses, and the old 10 GOhm floor would accept time constants far below either.
     - low
     - R times Cf of at least 60 ms and a coupling time constant of at least 300 ms at every corner. The leakage shift of each high-impedance node over 100 ms must keep the input pair in saturation at ff_hot.
     - The sizing report (``make sizing``) gives the time constants of finding 10, all above both bounds (section 7), leakage shifts at ff_hot of +2.2 mV on the summing node, +0.6 mV on the auxiliary gate and +0.8 mV on the comparator input (section 8), and +0.106 V of input pair headroom after the shift (section 9). ``model_cases.py`` gives 0.20 to 0.21 LSB of loss across the corners against 0.20 LSB with no leak. Its peak error of 2.43 LSB is the same with no leak, so it comes from the count drift of finding 17 and not from the forgetting paths. ``test_slow_tone_loss_grows_with_each_forgetting_path`` and ``test_slow_tone_loss_of_an_ideal_loop_is_nil`` in ``tests/test_loop.py`` hold the trend. The slow_tone bench is not built yet (row ``unbuilt:cell:tracking_frontend``).
   * - 17
     - A charge that every event adds whatever its direction makes the count drift over the record, and with a rectangular window that ramp sets the SFDR unless it is removed. Before the line fit the model read 52.5 dB at 0.5 % (0.5 mV) and 46.7 dB at 1 % over 256 samples at ±50 mV, with the drift left in (``python3 -m retrack.model --delay-ns 180 --offset-mv 0.5`` and ``--offset-mv 1`` on the model of commit 476aff8).
     - high
     - The readout fits a straight line together with the tone, prints the drift over the record as its own figure, and computes the SFDR and SQNR with the line removed and DC excluded. It also prints the raw SFDR, and the datasheet states which figure the row uses. The step_asymmetry row bounds the per-event charge.
     - The loop model at the design point over 4096 samples (``python3 -m retrack.model --samples 4096 --offset-mv X``) gives 63.9, 59.8 and 53.6 dB with the line removed, 63.9, 19.3 and 13.2 dB raw, and a drift of 0.03, 43.32 and 86.59 LSB at 0, 0.5 and 1 mV. At the sized offset residue ``model_cases.py`` gives 59.1 dB, 21.4 dB raw and 33.76 LSB. ``test_ramp_given_back_from_a_pure_tone``, ``test_ramp_given_back_and_removed``, ``test_ramp_in_the_first_bin_spur_of_the_raw_figure`` and ``test_ramp_removed_from_a_record_off_the_bins`` in ``tests/test_spectrum.py`` and ``test_drift_of_per_event_charge_against_hand_figures`` in ``tests/test_loop.py`` hold the treatment. ``benches/sfdr_post.py``, the sfdr bench and the datasheet are not built yet (rows ``tracking_frontend:spec:sfdr`` and ``unbuilt:doc:datasheet``).

5. Review of the OTA
====================

Drawing fe_ota and fe_comparator and running their benches found cases that the sizing report did not cover. Findings 18 to 22 came with the two cells, and findings 23 to 25 with the sizing that takes the drawn cells into account. They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The off channel of the release PMOS conducts in proportion to the voltage across it, so the auxiliary gate follows the OTA output while it should hold. The sized pfet_01v8_lvt of 6/0.35 has an off conductance of 2.0 pS at ff_hot, which with 584 fF of storage gives a hold time constant of 0.29 s, against a wake-up of 100 ms. A mean output error of 30 mV held for most of a wake-up would move the auxiliary gates by about 9 mV and the summing nodes by about 2 mV, four times the whole per-event budget.
     - high
     - The sizing measures the off channel of every candidate release gate at ff_hot, and the droop that sets the storage counts the current of that channel with the output held at a threshold (65 mV) beside the net junction leakage. It picks a pfet_01v8_lvt of 6/1, which fe_ota draws.
     - The sizing report (``make sizing``, section 6) gives 0.0168 pS for the off gate at ff_hot and a hold time constant of 81.4 s with the 30 storage units. ``test_off_conductance_against_a_held_difference`` in ``tests/test_sizing.py`` holds the off conductance of 6/0.35 against the fall of a held 1 pF node in a transient run within 20 %. ``PYTHONPATH=. python3 doc/runs/release_hold.py`` gives the conductances of 6/0.35, 6/0.5, 6/1, 12/1 and the NMOS at tt and ff_hot. The ota_hold bench holds the output of the extracted fe_ota at the threshold for 100 ms (``signoff sim signoff/tracking_frontend.toml ota_hold``). The summing-node difference drifts by -0.36, -2.05 and +12.84 uV at tt, ss_cold and ff_hot, against the 14 uV that the sizing's channel term gives at ff_hot for 32 units and a gm ratio of 0.19. The cell of commit 614060b, with the PMOS of 6/0.35 and 12 units, drifts by 1224.5 uV at ff_hot on the same bench (row ota_hold_drift, ±100 uV).
   * - 19
     - The OTA settles about four times slower than the sizing assumed. The drawn cell loads its outputs with the drain junctions of the PMOS cascodes (W 256 um), the release gates, the common-mode feedback and about 130 fF of wiring, so the loop gain with the block's feedback factor crosses unity at 0.65 MHz on the extracted netlist (1.22 MHz on the schematic), a time constant of 245 ns against the 63 ns of the sizing report. Settling to 1 % then takes about 1.1 us, beyond the 440 ns repeat wait and close to the 1.24 us between events at 0 dBFS.
     - high
     - The sizing counts the drain capacitance of the cascodes and the release gates, measured with their drawn diffusion, an output wiring allowance of 215 fF taken from the extracted cells, and two comparators on each output. Where no core settles within 100 ns it takes the fastest, which draws the PMOS cascodes at W 128 um. The ota_ac and ota_null benches load each output with the two comparators as fe_comparator draws them. The settling bound stays missed (finding 24), and the repeat wait follows the settling (finding 23).
     - The sizing report (``make sizing``, section 11) gives a settling time constant of 457 ns at tt with the drawn comparators. ``signoff sim signoff/tracking_frontend.toml ota_ac`` on the extracted fe_ota with those loads gives a unity-gain frequency of 0.364 MHz at tt, 437 ns, and 0.442 MHz on the schematic. ``test_settling_time_constant_against_ac`` in ``tests/test_sizing.py`` holds the sizing's time constant against an AC run within 30 %. The phase generator and the loop benches are not built yet (row ``unbuilt:cell:tracking_frontend``).
   * - 20
     - The PMOS loads mirror a diode whose VSD is its VSG, while the loads see about 0.25 V, so their current moves with the corner (2.25 to 2.94 uA a side against 2.5 uA) and the common-mode feedback must steer the tail to match. The OTA draws 6.05, 6.96 and 7.74 uA at ss_cold, tt and ff_hot on the schematic, which leaves about 2 uA of the 10 uA static row at ff_hot for two comparators, the divider and leakage, where the plan allows 2.5 uA for the comparators alone.
     - medium
     - The load reference sets the loads near 2.6 uA at tt, and the tail is split into a fixed 3 uA and up to 4 uA under the common-mode feedback. A reference whose VSD follows the loads would remove the spread. The static bench must confirm the total.
     - The currents come from the ``ota_ac`` operating point printed by ``signoff sim signoff/tracking_frontend.toml ota_ac --schematic`` at each corner. The static bench is not built yet (row ``tracking_frontend:spec:static_current``).
   * - 21
     - The comparator's threshold rests on the division of Chp against everything on the comparator input, but the sizing counts only the pair (7.4 fF). The reset gate's PMOS, which balances the junction leakage of the node, and the half-size devices that take back its channel charge bring the drawn input of the sized pair to about 38 fF, so with the sized Chp of 6 units the division falls to 0.88 and both trip points move to about ±73 mV (+0.08 LSB). Without the half-size devices the 61 mV between the two bias points leaves a differential injection of several mV at the release, and with the reset PMOS at L 1 um (finding 18) it reached 9 mV. A second stage that compares a copy of the load current, rather than a single PMOS against a sink, was needed to keep the trip point where both first-stage outputs are equal: a single device gave trip points from +25 to +73 mV over the corners.
     - medium
     - Chp of 16 units for the wider pair of finding 22, the reset PMOS at L 0.5 um and half the sized W with half-size devices on ``rst``, the matched second stage of README section 11, and taps 23 units apart in a divider of 39. The sizing must count the drawn input capacitance.
     - ``signoff sim signoff/tracking_frontend.toml comp_offset --samples 0`` on the extracted netlist gives systematic errors of +0.024, +0.013 and +0.025 LSB at tt, ss_cold and ff_hot. ``PYTHONPATH=. python3 doc/runs/coupling_leakage.py`` gives a net leakage of -0.104 pA on each coupling node at ff_hot, a shift of -11.6 mV in 100 ms and, at 20 % differential, an offset term of 0.025 LSB. ``test_trip_point_of_a_known_threshold`` in ``tests/test_comparator.py`` holds the bench's arithmetic against comparators of known threshold. The sizing report (``make sizing``, section 3) now counts the drawn input (the pair's gate, the reset gate with its half-size device, the pseudo-resistor and 55 fF of wiring) and takes the reset gate's off channel into the coupling time constant, which takes the reset PMOS to L 0.5 um (section 8). For the drawn pair it gives a division of 0.8819 at tt (section 11), so the taps of 23 in 39 units would trip at 66.9 mV. The systematic error of +0.024 LSB above gives 67.4 mV, a division of 0.875.
   * - 22
     - Without a stored offset, the pair of the sized W of 4 um gives 8 to 9 mV of offset sigma at the OTA output, so both comparator rows fail at 3 sigma (0.27 and 0.32 LSB on the schematic). A pair of W 16 um meets the rows, but not the 0.1 LSB of the plan, and its larger first stage is slow: with the input 58 mV inside the window the first stage holds x1 at the supply, and 10 mV of overdrive leaves it about 50 nA to slew 0.6 V through some 50 fF of devices and wiring. Six attempts were recorded on the extracted netlist, against 312, 330 and 234 ns at tt, ss_cold and ff_hot for the cell as drawn. A PMOS clamp from x1 to x2 gave 273 ns at tt and added 0.04 LSB of systematic error. A first-stage load that holds the gain near three, with an extra diode on x1, brought x1 to its trip level within 100 ns but left the output slewing with about 0.1 uA into some 44 fF, 333, 338 and 334 ns. The same load with the second stage at the W of the x2 diode and the output port beside the output stage gave 293, 316 and 267 ns, and a gain near five with the same output placement 338, 364 and 294 ns. A first-stage load and second stage of L 0.5 um in place of 1 um, which halves the gate capacitance on x1 and x2, gave 193, 227 and 138 ns but 1.26 and 1.63 uA at tt and ff_hot against the 1.25 uA row. With the second stage at a quarter of the load's W the current fell to 0.89, 0.79 and 1.12 uA and the delay rose to 223, 257 and 192 ns, and the shorter load put the 40-sample offsets at 0.079 and 0.073 LSB of sigma, -0.249 LSB at 3 sigma for DEC against the 0.25 LSB row (``signoff sim signoff/tracking_frontend.toml comp_delay`` and ``comp_offset --samples 40`` on the extracted cell). None was kept.
     - high
     - Open. Storing the offset on Chp would allow the sized pair and a faster first stage, but a plain unity-gain storage leaves the comparator at its trip point, so the threshold must be stored with it. A first stage whose swing stays near the trip level is the other way.
     - ``signoff run signoff/tracking_frontend.toml`` gives, over 40 samples of the extracted netlist at tt, a mean of +0.034 LSB and a sigma of 0.046 LSB for INC (3 sigma range -0.105 to +0.173 LSB) and -0.032 and 0.065 LSB for DEC (-0.227 to +0.162 LSB), both rows met, and comparator delays of 313, 331 and 236 ns at tt, ss_cold and ff_hot (the stretch row comparator_delay of ``signoff/tracking_frontend.toml``, since the locked pending list takes no new row). With both trip points at their 3 sigma bounds toward the centre (54.5 and -48.8 mV) the window keeps 2.3 mV beyond one step and a step error of 1 mV. The peak tracking error at 3 sigma is 65 mV over an OTA closed-loop accuracy of 0.972, 0.669 LSB, plus the DEC offset of 0.227 LSB and 0.14 LSB of overshoot for the 361 ns loop delay at -6 dBFS, 1.04 LSB against 1 LSB. Neither miss has a row in ``signoff/pending``, which takes no new row.
   * - 23
     - A repeat wait that covers settling to 1 % blocks events once the settling time constant holds the drawn loads. With the time constant of 755 ns that the sizing then derives, 1 % takes 3.47 us and the wait 3.63 us, and ``model_cases.py`` gives an SFDR of 19.0 dB with 4510 events in the record, against 60.9 dB and 8675 events with the sizes of commit 614060b and their 440 ns wait. With a time constant of 460 ns, waits of 500 and 700 ns give 59.4 dB and a wait of 2470 ns 19.6 dB (``python3 -m retrack.model --offset-mv 0 --tau-ns 460 --repeat-wait-ns 500`` and the same with 700 and 2470, on the sizes of commit 614060b).
     - high
     - The wait lets the output fall back past the trip point by the comparator's rated overdrive of 10 mV after one step, started at the trip point plus the overshoot of the loop delay, and adds the comparator delay. The 1 % settling is printed beside it.
     - The sizing report (``make sizing``, sections 10 and 11) gives a repeat wait of 370 ns for the sized design and 590 ns for the drawn comparator, whose delay of 331 ns on the extracted cell makes a loop delay of 371 ns, against 1.24 us between events at 0 dBFS. The sizes take the longer wait and delay. ``model_cases.py`` gives 59.1 dB of SFDR and 54.0 dB of SQNR at 0 dBFS with 8601 events, and works off steps of +3 and -3 LSB in 5 and 3 events with no count error after 5 us. No test holds the wait rule yet.
   * - 24
     - The coupling division of 0.95 cannot be kept without loading the OTA far beyond its settling bound. The drawn comparator input takes about 55 fF of wiring besides the pair, the reset gate and the pseudo-resistor, so the stored pair of W 4 um shows 71 to 80 fF, and a division of 0.95 needs 55 units of Chp. Two comparators then load each OTA output with 606 to 746 fF, and the settling time constant is 639 to 755 ns against 100 ns. fe_comparator draws 16 units beside an unstored pair of W 16 um, with 91 to 98 fF of input, a division of 0.87 to 0.90, where section 3.6 of the plan asks for 0.95 (Chp at least 19 times the input).
     - high
     - Open. The comparator input must lose most of its wiring (Chp drawn at the pair's gates), so that a small Chp keeps the division. The budgeted tail current leaves no room for more transconductance.
     - The sizing report (``make sizing``, sections 3, 4 and 11) and finding 19. The peak tracking error of the sizing counts the settling lag and the drawn comparator's delay and reaches 1.22 to 1.23 LSB (section 12). ``model_cases.py`` gives 0.90 and 1.11 LSB over the first 0.25 ms of the startup tone. The misses stand in row ``unbuilt:study:hand_sizing``.
   * - 25
     - The rst and rstb wiring of fe_ota couples unequally to the two auxiliary gates (0.72 and 0.93 fF from rst, 1.47 and 1.16 fF from rstb, extracted), so the release steps auxp - auxn by 0.64 mV with 16 storage units, and the nominal residue at the summing nodes moves to -0.11 mV (``signoff sim signoff/tracking_frontend.toml ota_null --samples 0``). With the release PMOS of 6/1 of finding 18 and 12 units, the ota_null row failed at 3 sigma (-0.38 mV). A copy of the extracted netlist with the couplings made equal left 0.06 mV of that step. A slower rstb edge, from a copy of the load reference, made it worse (a nominal -0.26 mV against -0.12 mV).
     - high
     - The sizing takes the charge difference of the release edges (0.57 fC) as a storage need against the 100 uV injection bound, which gives 30 units, drawn as 32. A layout that runs rst and rstb beside each other past both auxiliary nets would remove the cause.
     - The sizing report (``make sizing``, section 6). ``signoff run signoff/tracking_frontend.toml`` gives the ota_null row on the extracted netlist with 32 units: a mean of -0.065 mV and a sigma of 0.019 mV over 40 samples, -0.124 to -0.007 mV at 3 sigma, met. With 16 units the same run gave -0.257 mV at 3 sigma and with 28 units -0.135 mV (``signoff sim signoff/tracking_frontend.toml ota_null --samples 40``, both with the release PMOS drawn in the order BA, which leaves the extracted couplings unchanged).

6. Third review
===============

The third review of the plan measured the OTA and the comparator as first drawn against the loop, and its findings 26 to 36 changed sections 3.1, 3.6, 3.8, 4.1 and 4.2 of the plan. The comparator was then redrawn around a stored offset and threshold (README section 11) with the bias cell ``fe_bias`` (README section 12), which closes findings 21, 22, 24 and 29 of the earlier sections in the form that the plan now gives. The figures below come from ``signoff run signoff/tracking_frontend.toml`` on the extracted cells unless a schematic or another run is named. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - With the drawn figures (trip points ±67.4 mV, loop delay 371 ns, OTA loop time constant 437 ns) the peak tracking error of the -6 dBFS startup tone is 1.008 LSB with no mismatch. The unstored pair of W 16 um needed 849 fF of Chp, and its first stage railed, so 10 mV of overdrive took 236 to 331 ns.
     - high
     - The comparator stores its offset and threshold on Chp, with a pair of W 4 um, a preamp clamped by a resistor at a gain of about 8, and 8 units of Chp beside the pair's gates. Each output now carries two comparators of about 100 fF each, against about 200 fF as first drawn.
     - Open for the delay. The comparator_delay row gives 424, 500 and 373 ns at tt, ss_cold and ff_hot against 150 ns (112 ns at tt on the schematic, ``test_delay_from_the_far_side_is_not_faster``), and stands in ``signoff/pending``. The attempts are given in finding 41. The OTA unity-gain frequency with the new loads is 0.535 MHz at tt (ota_ac), a time constant of 297 ns, against 437 ns before. The loop model with the measured delay is given in finding 41. The ota_loop_tau row comes with the OTA issue.
   * - 27
     - The OTA and two comparators drew 10.19 uA at ff_hot before the divider, the bias and leakage, and the sizing added its budget table rather than the cells.
     - high
     - ``fe_bias`` mirrors the single 250 nA ``ibias`` into the OTA (250 nA) and each comparator (125 nA). One comparator with its branch of ``fe_bias`` is held at 1.0 uA in every state. The OTA's load reference and the current section read from the cells' operating points come with the OTA issue.
     - The comparator_current row gives 0.883, 0.783 and 0.961 uA at tt, ss_cold and ff_hot, the largest of reset, waiting and tripped (comp_delay). The sizing report (``make sizing``, section 3) prints each state at every corner from a transistor-level run of the cell's schematic. The static bench is not built yet (row ``tracking_frontend:spec:static_current``).
   * - 28
     - The missed comparator delay row had been made a stretch row, so CI printed it as a note and not as an open item.
     - medium
     - comparator_delay, comparator_current and comparator_hold_drift are binding rows of ``signoff/tracking_frontend.toml``. A missed row stands in ``signoff/pending``, whose locked list now carries them.
     - ``signoff lock`` and the pending list that ``make pending`` prints.
   * - 29
     - The sizing sized the comparator pair as if its offset were stored, while the cell stored nothing.
     - medium
     - The cell stores the offset, and the sizing reads every comparator device from ``retrack/blocks/comparator.py``. It derives only the gate-side storage PMOS and the Chp count, which the cell reads from the sizes file.
     - The sizing report (``make sizing``, section 3). ``tests/test_sizing.py`` holds the section's bounds with a case just past each.
   * - 30
     - A new seed of 40 samples put the comparators at 0.19 and 0.22 LSB at 3 sigma, twice the 0.1 LSB that the window is designed for.
     - low
     - The stored offset leaves the output stage's mismatch over the preamp gain, and the output stage is sized for a stored sigma near 2.5 mV at the OTA output.
     - The comparator rows over 40 samples at tt on the extracted netlist give INC a mean of +0.0004 LSB and a sigma of 0.023 LSB (-0.069 to +0.069 LSB at 3 sigma) and DEC +0.0011 and 0.025 LSB (-0.074 to +0.076 LSB), both rows met and both within the 0.1 LSB of the plan. The sizing's estimate of the stored sigma is 2.60 mV at tt (finding 43). ``test_stored_offset_is_smaller_than_unstored`` in ``tests/test_comparator.py`` runs one sample with and without the storage (finding 42).
   * - 31
     - The unit tests and sign-off runs grow toward the CI allowance.
     - low
     - Every new bench is bounded by count. comp_offset runs 26.5 us with a time step of at most 100 ns, comp_hold 100 ms with a step of at most 500 us, and comp_delay 13 us. The stand-in tests of the bench arithmetic run without the kit's models.
     - One comp_offset sample of the sign-off run took 14.2 s on one thread, with the unit tests running beside it (``ngspice -b run.sp`` in its folder with ``set num_threads=1``), against the 15 s of section 4.4 of the plan. One ota_null sample took 22.8 s the same way, over that bound, which is left to the OTA issue.
   * - 32
     - A repeat wait that covers settling to 1 % outgrows the event interval at the new limits.
     - high
     - The sizing takes the wait from the return of the output past the trip point by 10 mV after one step, plus the comparator delay, and checks it against 0.6 us.
     - The sizing report (``make sizing``, section 10) gives a repeat wait of 780 ns with the measured delay, against 600 ns, and lists it as missed. The phase generator comes with the switch issue.
   * - 33
     - A pseudo-resistor at the comparator gates erases the stored threshold within a wake-up, and one unbalanced junction droops a floating gate of about 0.29 pF by 100 mV in 100 ms at ff_hot.
     - high
     - No pseudo-resistor at the gates. The gate-side storage gate is an NMOS of 0.42/0.15 beside a PMOS of 6/1, whose drain junctions cancel at ff_hot (+0.324 and -0.331 pA at 0.74 V), drawn alike on both gates. Chp is 8 units (424 fF). The off channel is handled in finding 37.
     - The comparator_hold_drift row gives -0.0008, -0.0003 and +0.0005 mV at tt, ss_cold and ff_hot (comp_hold, ±2 mV), and the waiting comparator of the same bench -0.028, -0.022 and -0.555 mV. ``test_hold_drift_against_junction_hand_value`` in ``tests/test_comparator.py`` adds two drawn NMOS junctions to one gate at ff_hot and holds the drift within a factor of two of their current over Chp times 100 ms (153 against 185 mV).
   * - 34
     - The OTA leaves the reset with its nulling voltage on its output, which Cf keeps, so the tracking error starts 0.25 LSB off centre.
     - high
     - A switch across each Cf, closed from the fall of ``rst_null`` until after ``rst_sum`` (section 3.8 of the plan).
     - Not built yet. The switch comes with fe_switches and the startup bench with the block (row ``unbuilt:cell:tracking_frontend``).
   * - 35
     - One reset edge cannot end the comparator's storage before its plates leave the taps, and 2 ns of driver skew at ss_cold would store more than 2 mV.
     - medium
     - The comparator takes ``rst_cmp`` and ``rst_plate``, released in that order at least 50 ns apart, and draws the break-before-make from the taps to the OTA outputs in its own logic: the OTA switch closes only after the tap switch's NMOS gate has fallen, and the tap switch's PMOS gate falls only after the OTA switch's PMOS gate has risen.
     - Every comparator bench releases ``rst_cmp`` at 4.05 us and ``rst_plate`` at 4.10 us. ``test_plate_switches_break_before_make`` in ``tests/test_comparator.py`` finds no instant at any corner with both switches' NMOS or both PMOS gates on, and ``test_overlap_of_known_gates`` holds that check against gates with a known 3 ns overlap and 2 ns gap.
   * - 36
     - With the threshold stored, taps set for the drawn division put the trip point at 70.0 mV at ss_cold.
     - medium
     - The taps lie 7 units from each end of 40, exactly ±32.5 mV about ``vmid``.
     - ``test_trip_point_against_the_taps`` in ``tests/test_comparator.py`` holds both trip points within 1 mV of the tap difference at every corner on the schematic (taps 63.04 mV apart, INC at 63.59, 63.19 and 63.84 mV at tt, ss_cold and ff_hot, and DEC at the same with the sign changed).

7. Review of the redrawn comparator
===================================

Drawing the comparator of section 6 and running its benches found the cases below, which the plan did not name.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - A single storage gate between each comparator gate and its preamp output lets the stored threshold leak away while the comparator waits. The preamp output on the far side then sits at its clamp, a few hundred mV from the gate, and at ff_hot the off channel of the gate's PMOS conducts with that voltage across it. With diode-connected PMOS loads the far output rises to within 0.1 V of the supply, where that PMOS has almost no reverse drive. The comparator_hold_drift bench, which holds the output at the trip point, cannot see it, because the gate and the preamp output are then at one level.
     - high
     - The storage is two gates in series, and after the release the middle node is switched to ``vmid``, so the gate-side gate holds only the signal across it. The preamp's common mode is held at ``vmid`` by its common-mode feedback and its swing is clamped by the resistor, so the gate-side PMOS sees about half a supply of reverse drive. Its L is 1 um.
     - ``PYTHONPATH=. python3 doc/runs/storage_hold.py`` runs comp_hold on the schematic at ff_hot with the output held 3 mV and 65 mV short of the trip point. The drawn storage drifts by -0.017 and -0.442 mV in 100 ms, and the same cell with its middle nodes kept on the preamp outputs (a single gate) by -0.089 and -24.8 mV. comp_hold also prints the drift of a second comparator that waits 65 mV short of its trip point (``wait_drift_mv``), which gates nothing.
   * - 38
     - The sign-off command runs the benches with ngspice's default gmin of 1e-12 S across every junction. On a floating gate at 0.74 V that conducts about 0.7 pA, more than the junctions themselves, and comp_hold without its own option read a common-mode droop of -51.7 mV in 100 ms at tt (``signoff sim signoff/tracking_frontend.toml comp_hold --corner tt --schematic``, on the bench as first written).
     - medium
     - comp_hold sets ``.option gmin=1e-15``, the floor that the sizing uses. ota_hold does not yet, so its drift includes the same term.
     - comp_hold at tt then reads a droop of -0.28 mV (``signoff sim signoff/tracking_frontend.toml comp_hold --corner tt --schematic``). ota_hold is left to the OTA issue.
   * - 39
     - ``cap_array`` brings the top plate of an array of two rows out on a stub of about 1 um between the bottom-plate strap and its own, and the router cannot leave it. Chp of 2, 4, 6 or 10 units a side cannot be routed, while 8, 12 and 16 can.
     - low
     - fe_comparator draws 8 units a side, and the sizing rounds the Chp count up to a multiple of 4 of at least 8.
     - ``test_two_row_array_pins_route`` in ``tests/test_caps.py`` is a listed miss (strict xfail), beside ``test_four_row_array_pins_route``.
   * - 40
     - The first fe_bias copied ``ibias`` with an NMOS output whose drain sat 0.3 to 0.6 V above its diode, so the outputs ran 15 % high at tt and 27 % high at ff_hot, and its enable switch of 2.0/0.15 passed only 209 nA at ss_cold with ``ibias`` below the supply. fe_ota draws the same enable switch.
     - medium
     - Unit fingers of L 4 um, an NMOS cascode biased from a stack of two unit diodes, and an enable switch of 2.0/0.5, also in fe_comparator.
     - ``test_outputs_hold_their_share_at_every_corner`` in ``tests/test_bias.py`` runs the schematic of fe_bias into diode loads, and its outputs lie +1.6, -2.6 and +2.8 % from nominal at tt, ss_cold and ff_hot with ``ibias`` at 0.45, 0.54 and 0.39 V (within ±5 % asked). The enable switch of fe_ota is left to the OTA issue.
   * - 41
     - The redrawn comparator misses the 150 ns delay on the extracted netlist. The preamp outputs carry about 40 fF of wiring and resistor against a few fF of devices, and its 1.9 MOhm halves then recover from the clamp in about 240 ns. The output stage, with 13 fF on its output and 187 nA of tail, needs as long again.
     - high
     - Open. Three attempts were recorded on the extracted cell, each with ``signoff sim signoff/tracking_frontend.toml comp_delay`` at the three corners (tt, ss_cold, ff_hot). The first placement, with the output stage in the side column, gave 535, 657 and 473 ns. (1) The output stage, its inverters and the clamp resistor placed on the axis beside the preamp gave 482, 572 and 433 ns. (2) A gain near 5 (1.23 MOhm halves) with the output stage's tail at 187 nA gave 354, 418 and 329 ns, but an offset sigma of 0.048 LSB (39 samples). (3) A gain near 3.7 gave 335, 397 and 314 ns, and a gain near 5 with an output stage four times larger 454, 533 and 412 ns with a sigma of 0.021 LSB on the schematic. The cell keeps a gain near 8 with the 187 nA tail, which meets the offset target. A faster comparator at 1 uA needs much less wiring on the preamp outputs than the rail-and-bus parts give.
     - Row ``tracking_frontend:spec:comparator_delay`` in ``signoff/pending``. With the measured delay of 498 ns the sizing report (``make sizing``, sections 10 and 11) gives a loop delay of 538 ns, a repeat wait of 780 ns and a peak tracking error of 1.13 to 1.14 LSB. ``model_cases.py`` on the same sizes gives a peak tracking error of the -6 dBFS startup tone of 1.00 LSB over 0.25 ms with the trip points at ±75 mV and 0.79 LSB at ±55 mV, and 60.0 dB of SFDR at 0 dBFS.
   * - 42
     - A single mismatch sample can show a stored offset above its unstored one. In the sample that seed 11 drew before fe_bias had its start-up, the DEC comparator's own offset was -0.8 mV, and its output stage left 4.4 mV after storage.
     - low
     - None. The rows over 40 samples compare the distributions.
     - ``test_stored_dec_offset_is_smaller_than_unstored`` in ``tests/test_comparator.py``. Since fe_bias has its start-up, seed 11 draws another sample, in which the DEC offset is -0.062 LSB unstored against 0.014 LSB stored, so the test passes and is no longer marked.
   * - 43
     - ``retrack.devices.poly_res.nominal_ohm`` gives a unit's resistance from the sheet value alone, while the kit's model of ``res_xhigh_po_0p35`` adds the end resistance of the heads. An ngspice run of the model at tt gives 79.4 kOhm for the clamp resistor's unit (L 10.8 um) against 61.7 kOhm, and 32.2 kOhm for the divider's unit (L 4.4 um) against 25.1 kOhm. The divider's taps are ratios of equal units and do not move, but the sizing takes the preamp gain about 22 % low and the stored offset about as much high.
     - low
     - Open. The sizing prints the clamp resistor and the gain from the sheet value, and the README gives both values.
     - The sizing report (``make sizing``, section 3) gives a gain of 7.66 at tt and a stored sigma of 2.60 mV at the OTA output. The comparator rows measure the stored offset itself (finding 30).
   * - 44
     - On the extracted cell the comp_offset ramp of 2 mV/us reads the trip point 1.44, 2.74 and 0.48 mV beyond the tap difference at tt, ss_cold and ff_hot (``signoff sim signoff/tracking_frontend.toml comp_offset --corner C --samples 0``), because the extracted comparator's rising and falling delays differ by hundreds of ns. The same runs with the ramps slowed to 0.5 mV/us in the run's deck give -0.31, +0.61 and -1.08 mV, so at ff_hot the extracted trip point lies 0.08 mV past the 1 mV that the schematic meets.
     - low
     - Open. The offset rows carry the 2 mV/us error as a mean of +0.0004 and +0.0011 LSB against sigmas of 0.023 and 0.025 LSB. The ff_hot error is below one hundredth of an LSB.
     - ``test_trip_point_against_the_taps`` in ``tests/test_comparator.py`` runs on the schematic, where it holds within 1 mV; the extracted figures above are not held by a test.

8. The OTA on its budget
========================

The OTA was redrawn to its current budget, with a load reference that follows the loads, short outputs and a release drawn symmetric about the cell's axis (README section 9), and the ota_ac bench now loads it with the cells of the block (``fe_caps``, the INC and DEC ``fe_comparator`` cells and ``fe_bias``) rather than with lumped capacitances. The figures below come from ``signoff run signoff/tracking_frontend.toml`` on the extracted cells, after ``make sizing`` had written the sizes that the cells draw, unless another run is named. The runs that now cover findings 20, 25, 26 and 27 are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - No.
     - Covered now by
   * - 20
     - ``python3 -m retrack.size currents`` (the last step of ``make sizing``, ``doc/fe_1v2_currents.txt``) reads every branch of the cells' schematics at every corner. The loads carry 4.882, 4.581 and 5.061 uA at tt, ss_cold and ff_hot against the 5.0 uA of the main branches (-2.4, -8.4 and +1.2 %), where the first drawn OTA ranged from 4.50 to 5.88 uA. ``test_load_reference_follows_the_loads`` in ``tests/test_ota.py`` holds the reference to one unit of ``ibias`` at the loads' finger and length.
   * - 25
     - The extracted fe_ota couples 0.076 and 0.226 fF from ``rst_null`` and 0.443 and 0.425 fF from ``rstb`` onto ``auxp`` and ``auxn``, 0.20 fC apart over a 1.2 V edge, against 0.57 fC before (finding 48). The ota_null row over 40 samples gives a mean of -46.1 uV and a sigma of 27.2 uV, -0.128 to +0.036 mV at 3 sigma, with 16 storage units where 32 were drawn before.
   * - 26
     - The ota_loop_tau row gives 296.0, 267.2 and 322.3 ns at tt, ss_cold and ff_hot against 250 ns and stands in ``signoff/pending`` with three attempts (finding 47). With the measured comparator delay of 498 ns and this time constant, ``make sizing`` (section 10 and 11) gives a loop delay of 538 ns, a repeat wait of 750 ns and a peak tracking error of 1.11 to 1.12 LSB, and ``PYTHONPATH=. python3 doc/runs/model_cases.py`` on the same sizes gives a peak tracking error of the -6 dBFS startup tone of 0.88 LSB over 0.25 ms with the trip points at ±75 mV and 0.86 LSB at ±55 mV, 4.27 and 4.07 LSB over 2 ms, where the sizing's offset residue of 0.66 mV drifts the count, and 57.2 dB of SFDR at 0 dBFS.
   * - 27
     - The cells_current row (ota_ac) gives 8.593, 7.975 and 8.973 uA at tt, ss_cold and ff_hot against 9.3 uA: the OTA draws 6.137, 5.751 and 6.357 uA from its supply beside the 250 nA that ``fe_bias`` feeds it, both comparators 1.515, 1.329 and 1.665 uA, and ``fe_bias`` with ``ibias`` 0.941, 0.895 and 0.951 uA. ``test_report_agrees_with_the_comparator_bench_and_the_ammeter`` in ``tests/test_currents.py`` holds the current report against comp_delay at tt and the OTA's summed branches against its ammeter.

Drawing the OTA to its budget found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - The load reference of the first OTA was a PMOS diode whose drain sat at its own VSG while the loads saw about 0.25 V, and its sink, a unit of the NMOS mirror, had 0.3 to 0.5 V more drain voltage than the mirror's diode. With the reference drawn as a scaled copy of a load and its cascode, the sink alone still put the loads at +7.7 % at tt and +13 % at ff_hot with units of L 2 um, and the replica cascode of the reference falls into triode at ff_hot, where the loads' VSG is about 0.3 V (schematic runs of the cell in unity feedback).
     - medium
     - Mirror units of L 4 um, and the sink under its own NMOS cascode on ``vnc``. The loads must have a finger count that gives a reference of a multiple of four fingers at one unit of ``ibias``, and the sizing draws only such loads (80 fingers of 4/4 for 2.5 uA a side).
     - Finding 20 above. The ff_hot triode leaves the loads +1.2 % there.
   * - 46
     - The plan's budget gives the nulling pair 0.5 uA. The nulling pair must steer the main pair's offset current, gm_main times its 3 sigma offset. With the first OTA's 3 sigma offset of 6.34 mV (sizing report, section 5) and about 61 uS of gm at 2.25 uA a side, a 0.5 uA nulling pair would have to steer about 0.77 of its tail, beyond the half that the sizing allows. ``make sizing`` with ``ota_tail_a`` 4.5 uA and ``aux_tail_a`` 0.5 uA stops with "no auxiliary pair reaches the auxiliary gain bound".
     - medium
     - Open. The design inputs keep the split of the first OTA, 4.0 uA for the main pair and 1.0 uA for the nulling pair, so the loads carry the 5.0 uA of the main branches. The nulling pair draws 0.975, 0.911 and 1.002 uA at tt, ss_cold and ff_hot, twice the plan's 0.5 uA, and the main pair 4.0 uA where a 5.0 uA pair would meet ota_loop_tau (finding 47).
     - ``doc/fe_1v2_currents.txt``. The miss is named in the row ``unbuilt:study:hand_sizing``.
   * - 47
     - The loop time constant misses 250 ns at every corner: 296.0, 267.2 and 322.3 ns at tt, ss_cold and ff_hot. The comparators set most of the load. Each input of the drawn fe_comparator measures 126, 128 and 123 fF at tt, ss_cold and ff_hot when driven differentially (AC on the extracted cell), and two of them load each output with about 250 fF, beside 65 to 68 fF of the OTA's own wiring. Without the two comparators the same bench gave 96.6 ns at tt on the cell of attempt 2.
     - high
     - Open. Three attempts were recorded on the extracted cells with ota_ac as it now stands (``signoff sim`` at the three corners). (1) The outputs drawn low on the axis beside their port pins, with PMOS cascodes of W 32 um, a main pair of 4.5 uA and a nulling pair of 0.5 uA, gave 263.5, 241.5 and 272.0 ns, against 297 ns at tt for the first OTA with lumped loads. (2) The common-mode pairs shrunk to 0.42/0.5 and the n cascode bias halved gave 260.1, 238.6 and 268.9 ns. (3) A 5.0 uA main pair gave 236.3, 216.8 and 244.2 ns, which meets the row, but the cells drew 9.04, 8.37 and 9.73 uA, over the 9.3 uA of cells_current at ff_hot. The first two use the nulling pair of 0.5 uA, which cannot null a 3 sigma offset (finding 46). With 1.0 uA for the nulling pair, a main pair of 4.0 uA is what the current row leaves. A hand-picked core (input pair W 32 um, loads and cascodes of L 2 um) gave 291, 267 and 299 ns but 59.7 dB at ss_cold. A comparator input of about half its present capacitance, or more current for the main pair, is needed.
     - Row ``tracking_frontend:spec:ota_loop_tau`` in ``signoff/pending``. ``test_loop_time_constant_against_a_step`` in ``tests/test_ota_benches.py`` holds the AC figure against the closed-loop step of the same circuit (85.2 against 85.4 ns at tt on the schematic, within 30 %).
   * - 48
     - The rst and rstb wiring coupled unequally onto the auxiliary gates because the release gates and their inverter sat in a side column, and their rails were stacked in a different order on the two sides of each gate.
     - high
     - The inverter of ``rst_null``, the release gates and the storage array straddle the axis, each with its rails in one order on both sides, and the sizing takes the measured difference of 0.21 fC as its release-edge term. The storage then follows the mismatch of the release gates' channel charge (finding 50).
     - Finding 25 above.
   * - 49
     - The sizing counted 77 fF for each comparator on an OTA output, from Chp in series with the gate and the bottom plate, while the drawn comparator measures 126 fF differentially, because the plate switches, their wiring and the preamp's Miller capacitance are not in the model.
     - medium
     - The design inputs carry the measured input (``comparator_input_f``), and the sizing takes the larger of the two.
     - The sizing report (``make sizing``, section 4) lists 252 fF of comparators on each output.
   * - 50
     - With the edge coupling equal, the sizing's storage fell to 11 units and its release PMOS grew to 6/2. The ota_null row then failed: -0.283 mV at 3 sigma, with a mean of -53.2 uV and a sigma of 76.6 uV over 40 samples, against a sigma of 19 uV with 32 units and a PMOS of 6/1. The release gates' channel charge mismatch is not in the sizing's storage terms.
     - high
     - The design inputs carry the measured sigma of the release charge difference, 1.36 % of the gates' channel charge, and the sizing takes 3 sigma of it as a storage need. It now draws 16 units with a PMOS of 6/1.
     - The ota_null row (finding 25 above). The sizing report (``make sizing``, section 6) lists the storage need of each term.
   * - 51
     - fe_ota took ``ibias`` through a series enable switch (2.0/0.5 after finding 40). With ``ibias`` from an ideal source the switch could not pass 250 nA at ss_cold, and the source drove its node to 3.26 V.
     - medium
     - The switch is removed. fe_bias turns its outputs off with ``en``, and fe_ota's logic pulls ``ibias`` to ``vss`` while ``en`` is low.
     - The ota_ac bench feeds fe_ota from fe_bias at every corner (cells_current).
   * - 52
     - ngspice's operating point of the ota_ac deck at ss_cold settled with the outputs at -0.80 V for the sized core, so the loop-gain measures found nothing, and a plain ``op`` of the schematic with the cells of the block fails its gmin and source stepping at ss_cold.
     - low
     - ota_ac sets nodesets of 0.74 V on the outputs, the inputs and the summing nodes. The current report reads its branches at the end of a transient.
     - The ota_loop_tau and ota_dc_gain rows at ss_cold.
   * - 53
     - The kit's mismatch draws follow the order of the instances in a deck, so a seed gives another sample of fe_ota once fe_bias stands before it. ``test_nulled_output_matches_offset_over_auxiliary_gain`` took the offset from ota_ac, which now holds fe_bias, and the residue from ota_null, which does not, and compared two different samples (6.36 uV held against -1.64 uV expected for seed 7).
     - low
     - The test takes the offset and the gains from a deck with fe_ota alone in the order of ota_null. Seed 7 then gives 5.31 against 5.31 uV, and seed 5 is run beside it.
     - ``tests/test_ota_benches.py``.

Two findings of section 7 were closed with this change. ota_hold sets gmin to 1e-15 S (finding 38), and its drift is now 0.34, 0.42 and 27.6 uV at tt, ss_cold and ff_hot. One ota_null sample took 22 s in ngspice, beyond the 15 s of section 4.4 of the plan (finding 31). With the largest time step set to 200 ns it takes 7.3 s and gives the same residue within 0.01 uV.

9. The switch network and the digital models
============================================

``fe_switches`` was drawn from the switch and pseudo-resistor primitives (README section 14), and the sequencer, the phase generator and the counter were written as Verilog models for ``d_cosim`` (README section 13). The runs that now cover findings 12, 32, 34 and 35 of the plan's review are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - No.
     - Covered now by
   * - 12
     - ``phase_gen`` acts on the level of INC and DEC. ``test_level_held_three_waits_gives_three_events`` in ``tests/test_digital.py`` holds a level for three waits and counts three events, and ``test_edge_only_generator_fails_the_burst`` applies ``tests/cases/phase_gen_edge_only.patch`` to a copy, on which the burst gives one event and the test fails as it must. The step_burst bench comes with the block.
   * - 32
     - The wait is a parameter of ``phase_gen`` taken from ``repeat_wait_s`` of the sizes (``python3 -m retrack.digital``), and ``test_repeat_waits_for_the_wait`` holds that no event comes before it. The sizes give 750 ns, above the 0.6 us bound, which the sizing reports and ``signoff/pending`` lists (rows ``unbuilt:study:hand_sizing`` and ``unbuilt:cell:tracking_frontend``).
   * - 34
     - ``fe_switches`` draws a gate across each Cf on ``rst_cf``. ``sequencer`` asserts ``rst_cf`` from the fall of ``rst_null`` and releases it last, and ``test_sequencer_releases_in_order`` with ``test_sequencer_check_fails_on_overlap_and_en_low`` holds that the two are never asserted together. The startup bench with its five samples comes with the block.
   * - 35
     - ``sequencer`` releases the five phases in order, each at least 50 ns after the one before (``test_sequencer_releases_in_order``, and ``test_sequencer_fails_at_49_ns`` in both gap positions).

Drawing the switch network found the cases below. The charge figures are ``charge_mv`` of the sw_inject bench at tt on the extracted cell, each attempt with the same bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 54
     - The first floorplan stacked every gate array on one axis with the drivers beside them and the ports along the bottom. The phase lines of C2a ran past the top plate of C2b (3.35 fF from ``ph2a_up_off`` to ``c2bp_top``, 2.0 fF from ``ph1a_on``). At each event the top plate of the entering capacitor floats for the gap while the leaving capacitor's lines switch, and it takes their coupled charge into the summing node. The bench gave 11.87 mV per event and steps of 74 mV instead of 100 mV.
     - high
     - Each capacitor's drivers and gates lie in their own band, and the summing-node gates between them. The charge fell to 2.54 mV.
     - ``make characterise``.
   * - 55
     - One driver per phase fed the gates of both sides, and the router drew its lines differently toward the p and the n gates, so every phase edge coupled a different charge onto the two top plates (up to 0.69 fF on one side only).
     - high
     - Each side has its own second and third inverter, the router draws the two sides' gate lines as mirrored pairs, and each phase input still sees one inverter. The charge fell to 0.33 mV, and the couplings of every top plate and summing node to a gate line agree within 0.02 fF between the sides.
     - ``test_sided_throws_get_mirrored_gate_lines`` and ``test_each_phase_input_sees_one_inverter`` in ``tests/test_switches.py``.
   * - 56
     - With drivers of 0.42 um the gate lines of 30 to 55 fF took 10 to 40 ns to switch, longer than the 10 ns gap, so the leaving and the entering gates overlapped. The charge was 1.83 mV, with a mean of 1.94 mV over 16 samples.
     - medium
     - Drivers of 1.0/0.5 (NMOS) and 2.0/1.0 (PMOS). Drivers of 0.84/0.5 and 1.26/1.0 gave 0.33 mV at tt and, over 40 samples, a mean of 0.37 mV and a sigma of 0.94 mV. While tracking, 26 driver PMOS of 2.0 um are off, 52 um against the 13 um of the leakage budget, and the sizing report gives their leakage at ff_hot and the miss (section 14). The static bench of the block will read it.
     - ``make characterise``.
   * - 57
     - The charge that each event leaves whatever its direction is +0.326, +0.077 and +0.513 mV at tt, ss_cold and ff_hot, and over 40 samples at tt its mean is +0.557 mV and its sigma 0.627 mV, -1.32 to +2.44 mV at 3 sigma, against the 0.1 mV share of section 3.2 of the plan. The sigma of each capacitor alone is 0.91 and 1.11 mV. With the reset gates at 0.42/0.35, before finding 59, the same run gave a mean of +0.171 mV and a sigma of 0.835 mV, because the kit's draws follow the devices of the deck (finding 53). With the drawn switch network the step_asymmetry row (0.5 % at 3 sigma) cannot hold, whatever the OTA's residue.
     - high
     - Open. Findings 54 to 56 are the first three attempts. A fourth drove both sides from one driver again and drew each gate line as two mirrored halves joined in the driver, with the bottom gates leaving their reference only after the top gates had left the summing node and the top gates leaving vcm only after the bottom gates. It gave -2.21 mV at tt and, over 40 samples, a mean of -2.52 mV and a sigma of 1.42 mV, because the reference nets still coupled unequally onto the two top plates (2.98 against 1.93 fF to vcm), and with the references drawn as mirrored halves too the router found no path (commit b9b5c79). The schematic separates the causes. Over 40 samples at tt the drawn network gives a sigma of 0.77 mV, one driver for both sides 0.41 mV with the drawn driver sizes and 0.36 mV with drivers of 0.42 um, and the late bottom and top gates 0.49 and 0.42 mV. The mismatch of the two sides' drivers therefore doubles the sigma, and the gates alone leave about 0.36 mV. Section 3.2 of the plan names the remedy that halves every charge error relative to a step: the reference doubled with C1 and Cf doubled. One driver for both sides with gate lines and references drawn as mirrored halves needs a router that can reach rails packed on both sides of the drivers.
     - Row ``unbuilt:cell:tracking_frontend`` in ``signoff/pending``. ``test_opening_gate_against_half_its_channel_charge`` holds the bench against the hand value of an opening gate (an extra PMOS of 1/0.35: -17.1 mV against -9.8 mV).
   * - 58
     - ngspice's Icarus shim keeps global state, so a second ``d_cosim`` instance in one deck fails, whether it loads the same vvp file or another. signoff also runs no deck that holds none of the library's cells, and no bench that no row reads.
     - low
     - ``digital/frontend_logic.v`` joins the three models for the block's benches, and ``benches/digital.sp`` holds fe_bias on the same ``en``. The sw_inject bench runs from ``make characterise``, because a new row that is missed cannot stand in ``signoff/pending``.
     - ``signoff sim signoff/tracking_frontend.toml digital`` prints the figures of README section 13 at every corner.
   * - 59
     - ``make sizing`` found the rst_cf gate of 0.42/0.35 conducting 1.54 pS when off at ff_hot, ten times the pseudo-resistor beside it across Cf, so that R times Cf fell to 26.9 ms against 60 ms.
     - high
     - The reset gates are chosen at L 0.35, 0.5 or 1 um with that bound. The sizing takes 1.26/0.5, which keeps 122.2 ms at ff_hot and resets the summing node in 289 ns at ss_cold.
     - ``make sizing`` (section 14) and ``test_reset_gate_just_past_the_feedback_bound_takes_a_longer_one`` in ``tests/test_network.py``.
   * - 60
     - The minimum gates on each summing node leak 1.30 pA at ff_hot, which the old model of a gate with a balancing 8 um PMOS had cancelled, so the summing nodes drift -80 mV in 100 ms and the auxiliary pair keeps 0.099 V of headroom against 0.1 V. A balancing PMOS would carry the channel charge of finding 57 at every event.
     - medium
     - Open. The miss is named in the row ``unbuilt:study:hand_sizing``.
     - ``make sizing`` (sections 8 and 9).
   * - 61
     - fe_ota rested without current after ``en`` rose.
     - high
     - A copy of the reference against 1/16 of ``ibias`` pulls ``vpl`` and lifts ``vnc``, and a timed boost settles ``vpl`` (finding 63). The half-width pair starts too, so ota_dc_gain no longer catches it (``signoff/pending``).
     - ota_ac's copies started by ``en`` (ota_dc_gain).
   * - 62
     - fe_bias rested without current after ``en`` rose or the supply came up.
     - high
     - A unit copy on ``pref`` against 1/16 of ``nref`` pulls ``pref`` until it carries a quarter.
     - ota_ac's copy fed by fe_bias (ota_dc_gain) and ``tests/test_bias.py``.
   * - 63
     - Fed by fe_bias at ss, 1.26 V, -40 C, ``vpl`` settled after ``rst_null`` fell: 33.4 dB.
     - high
     - A boost of the load reference, ended by a timer from ``en``, settles ``vpl`` first: 51.1 to 57.4 dB.
     - ota_start_gain; ``test_started_ota_stores_the_null_of_the_biased_ota``.
