=============
Design review
=============

1. Scope
========

The design review of the plan and a second set of cases, found by reading the plan and the specification, are kept below. Each finding that held is given with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet names the rule that the part must meet, and its pending row carries the same rule.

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
     - The loop model (``python3 -m retrack.model --offset-mv 1 --delay-ns 180``) gives 46.7 dB at 1 mV and 60.6 dB at none, and ``tests/test_loop.py`` holds the trend. fe_ota and the step_error bench are not built yet.
   * - 3
     - Halving the OTA input pair W cannot fail the gain row, because the pair runs in weak inversion.
     - medium
     - None. The fault stays in the list, the sizing report predicts its effect, and its miss will be listed in ``signoff/pending``. The OTA is never sized toward 40 dB to catch it.
     - The sizing report (``make sizing``) predicts -0.27 to -0.49 dB of gm across the corners. fe_ota and its fault are not built yet.
   * - 4
     - ABAB/BABA has a zero centroid error over the array, so a rule on the whole array accepts it.
     - high
     - The placement report also gives the error of each row and rejects a drawn pattern that differs from the one asked for.
     - ``tests/test_place.py`` and ``tests/test_devices.py`` in both orders. The abab_pattern fault comes with fe_ota.
   * - 5
     - PMOS pseudo-resistors fall to about 80 MOhm at ff_hot, so start-up takes far longer than 20 us and the SFDR falls to about 45 dB.
     - high
     - NMOS lvt pairs with the body at ``vss``, stacked where needed, with at least 10 GOhm at every corner. Sizes without a valid model are refused by the generators.
     - ``tests/test_tech.py`` refuses the model gaps. The sizing report gives 2351, 4581 and 317 GOhm for one NMOS lvt pair of 0.42/1 at tt, ss_cold and ff_hot, and ``tests/test_sizing.py`` checks the ff_hot figure with a second run.
   * - 6
     - PMOS leakage at ff_hot uses up the static current margin.
     - high
     - Every logic, driver and power-down PMOS is drawn at L of 1 um or more, and drivers are shared per phase.
     - The leakage line of the sizing report (0.066 uA at ff_hot for 13 um of each type) and ``tests/test_sizing.py``. The static row is not built yet.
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

The cases of the second review were found by reading the plan, and each was then run on the loop model or the sizing report where one exists. None of the parts they concern is built yet, so each stands as a rule for its part and as a note on its pending row. The loop-model runs are made by ``PYTHONPATH=. python3 doc/runs/second_review.py``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - 1
     - The comparator window equals one step. With INC at +40 mV and DEC at -40 mV, a still input left at +41 mV makes the loop toggle for ever, and about half of all parts have a window narrower than one step.
     - high
     - The thresholds must lie apart by more than one output step plus both allowed offsets and the step error. A closed-loop run with worst offsets and a still input near a threshold must show no events.
     - Confirmed on the loop model: a slow swing that stops above the INC threshold gives 739 events in 2 ms with the trip points at +40 and -40 mV, against 1 event at +50 and -50 mV. fe_comparator is not built yet (row ``unbuilt:cell:fe_comparator``).
   * - 2
     - A leak of 250 us across Cf makes slow signals invisible. A full-scale 2 Hz tone has a peak slope of 5.0 V/s, and the OTA output then peaks at 40 mV, below the 50 mV threshold.
     - high
     - The lowest signal frequency must be stated, and both time constants (across Cf and at the comparator coupling nodes) derived from it for an error well below 1 LSB. A slow full-scale ramp or tone must be run at ff_hot.
     - Confirmed on the loop model with the plan's 10 GOhm: a 5 V/s ramp held for 20 ms gives 27 of its 32 events. The sized pair (317 GOhm at ff_hot) gives all 32, but no lowest frequency is stated yet, so the case stays open (row ``unbuilt:study:hand_sizing``).
   * - 3
     - The offset storage capacitors leave the OTA gates without a DC path during tracking, so they drift with leakage and the offset residue grows with the tracking time.
     - high
     - The OTA gates need a defined DC path, or the stored offset must be refreshed during tracking without losing the count. Offset and common mode must be checked at ff_hot over the longest tracking run.
     - Confirmed by the sizing report: the storage switch leaks 10.7 fA at ff_hot, so 1 pF droops 1.07 mV in 100 ms and 10.7 pF would be needed. fe_ota is not built yet (row ``unbuilt:cell:fe_ota``).
   * - 4
     - A step of 3 LSB leaves INC asserted after one packet, so a phase generator that acts only on edges stalls with the count wrong.
     - medium
     - Events must repeat while INC or DEC stays asserted, after a wait that covers OTA settling and comparator delay at every corner. A bench must apply an input step of several LSB.
     - Not built yet (the phase generator, row ``unbuilt:cell:tracking_frontend``).
