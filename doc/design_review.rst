Tetrarange design review
========================

1. Findings
-----------

The channel plan was reviewed before design work by reviewers with no part in
it, who had only the specification and the plan. A second reading of the plan
added findings 13 to 15. Each finding below was shown with a concrete failing
case. Severity is serious where a row of the specification fails or the
channel stops doing its job. The last column names the row, bench or run that
covers the finding, and the status column says whether that coverage exists
now.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 30 25 16

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 1
     - Double-layer charge breaks the transfer rows
     - serious
     - Range 1 at 5 uA with 1 nF. Slewing the output parasitics and
       reconnecting the hold draw charge from the double layer, which refills
       with a 2.7 us time constant, longer than the reset. About 22 to 35 mV
       is lost against a 30 mV limit.
     - F4 returns ``hold`` to ``vref`` and F3 empties C2 in release, so the
       reconnect draws only droop-sized charge. About 13 to 17 mV remains
       and is budgeted.
     - Rows ``transfer`` and ``ranges_typical``; ``held.dl_charge_pc``
       printed.
   * - 2
     - Model cannot agree within 4 mV
     - serious
     - A model with only gm, C, Chold and the threshold misses the
       double-layer loss and the switch offsets, 6 to 11 mV at 5 uA.
     - The model must carry the double-layer voltage between conversions
       and take Cdl, Rs, the output-node capacitance and the switch offsets
       from block runs at the same corner.
     - Row ``model_agreement``. The model is not built yet (pending).
   * - 3
     - First conversion hides the periodic error
     - serious
     - A range-4 conversion from the operating point sees no earlier swing,
       so its double-layer error is near zero against 16.8 mV in periodic
       operation.
     - ``ranges`` judges the second conversion of each range and
       ``transfer`` the third. The clock stays inside the logic, so the
       long range-4 run fits the CPU budget.
     - Decks ``ranges`` and ``transfer``.
   * - 4
     - A current step on range 4 leaves the electrode unregulated
     - serious
     - A step to 0.4 uA saturates the output after 57 us. The remaining
       charge lifts ``we`` by 0.39 V, and the search stays for 16
       conversions.
     - On ranges 2 to 4 the comparator checks ``low`` and ``high`` during
       integration, every 8 cycles on range 2, 32 on range 3 and 64 on
       range 4. A trip ends the integration, flags ``overrange`` and
       restarts the search on range 1.
     - Deck ``overrange``, rows ``overrange_step_we`` (50 mV),
       ``overrange_step_flag`` and ``overrange_step_range``.
   * - 5
     - Reversed current drives the search to range 4
     - serious
     - At -1 uA every held value lies above ``thr``, every decision is
       small, and the search ends on range 4 with the output saturated
       high.
     - A held value above ``high`` is flagged ``reversed`` and is not
       small. A ``high`` trip during integration ends it and restarts the
       search.
     - Deck ``overrange``, rows ``reversed_we`` (50 mV), ``reversed_flag``
       and ``reversed_range`` (range 2 at most).
   * - 6
     - The integrate phase has no operating point
     - serious
     - With F1 open, DC feedback runs only through F1's off resistance, so
       an operating point puts ``out`` at a rail and the loop gain describes
       a saturated OTA.
     - A bench-only resistor across C1 + C2 gives the phase a DC path, and
       the cell current sets ``out`` (finding 15).
     - Rows ``ota_pm_10n``, ``loop_stability``, ``loop_operating_point``,
       ``noise_range4``.
   * - 7
     - The ideal window overlaps break-before-make
     - serious
     - Counting the ideal charge while F1 is still open adds 10 uA x 10 ns
       / 20 pF = 5 mV at slow_cold.
     - The ideal runs from F1's actual opening until F2's current stops.
       F1's driver delays only its closing edge.
     - Row ``held_error_10u``; the window is taken from the gate nodes of
       F1 and F2b.
   * - 8
     - Droop has the wrong sign
     - minor
     - The cell current flows into ``we``, so ``we`` sits above ``vref``
       and re-referencing moves ``hold`` down. A model coded the other way
       is 1.1 mV off at 5 uA.
     - Sign stated in the plan. The model takes it from the block run.
     - ``held.error_noreref_mv``; row ``model_agreement`` (pending).
   * - 9
     - F2 on-resistance missing from the held budget
     - minor
     - C2 charges through F2a and F2b while C1 has no switch, so the hold
       lags by I(Ra + Rb)/4, 2.5 mV per kohm at 10 uA.
     - Ra + Rb at most 400 ohm, budgeted at 1 mV.
     - Row ``held_error_10u``.
   * - 10
     - Output swing stated at the wrong corner
     - minor
     - The lowest output comes with bcs capacitors, and at ss, 70 C, 3.0 V
       gm falls to about 0.48 mS.
     - Swing to 0.5 V is required at that crossing, which is run for
       ``held``, ``inl`` and ``transfer`` outside CI. The gm floor is
       0.55 mS (finding 24).
     - ``make crossings``, recorded in the crossing-runs document, with
       the rows of ``crossings/crossings.toml``.
   * - 11
     - Offset budgets leave no room for a 30-sample estimate
     - minor
     - With sigma of 1.7 to 1.8 mV, a fixed 30-sample set fails
       ``we_offset`` 8 to 18 % of the time.
     - OTA sigma at most 1.5 mV, comparator at most 2.5 mV.
     - Rows ``we_offset`` (met, 30 samples) and ``comparator_offset``,
       open: 2 of its 30 samples stop with a time step too small after a
       strobe, so the row has no figure (the design's failures list).
   * - 12
     - F3 injection lands on the strobe and the ADC sample
     - minor
     - With F3 in F2's cell and the strobe on F3's opening edge, injection
       moves the decision by 5 to 20 mV.
     - F3 and F4 have their own cell. The strobe and ``hold_valid`` end one
       cycle before F3 opens.
     - Row ``comparator_offset``, deck ``search``, the logic testbench.
   * - 13
     - The held row never sees the wiring between drawn blocks
     - serious
     - With the leaves extracted apart and joined by estimated wires, each
       10 fF between the ``out`` and ``hold`` routes lifts the held value
       by 0.93 mV unseen. 60 fF of routing turns a 4 mV result into
       9.6 mV.
     - The integrator core (OTA, F1 to F4, C1, C2 and their wiring) must be
       drawn and extracted as one block, and ``held`` must use that
       netlist. Estimated wire loads stay for schematic runs only.
     - The core is drawn by ``layout/integrator_core.tcl`` and every
       channel bench simulates its capacitance-only extraction, ``held``
       included. Its own configuration has DRC, LVS and the row
       ``core_f2_step``; the extracted ``out``-``hold`` coupling is
       10.1 fF.
   * - 14
     - OTA and comparator could each take the whole bias input
     - serious
     - With an input diode in each block, the channel splits 5 uA in two,
       so gm halves and the droop doubles, while each block's own bench
       ran with all of it.
     - The only bias diode is in the OTA. The comparator's ``ibias`` drives
       gates only. The comparator bench is biased through the OTA's diode,
       and ``held``, ``inl`` and ``offset`` run on the whole channel
       (``tetrarange``), not on the integrator alone.
     - Benches ``comparator``, ``held``, ``inl``, ``offset``.
   * - 15
     - The 100 Gohm alone cannot set the integrate-phase output
     - serious
     - Rct of 10 Mohm against 100 Gohm gives a DC loop gain near 0.5, so the
       output settles near 1.8 to 2.1 V instead of the 0.6 and 1.6 V targets,
       and the margin is never judged at low output.
     - Rct is left out of ``loop`` and ``noise``, where it matters only below
       about 160 Hz. A bench-only 10 Mohm (loop) or 1 Gohm (noise) across
       C1 + C2 carries the cell current, which is computed from the target
       and corrected once from an operating point. Each case reports the
       operating point that its own analysis used, and one with ``we`` more
       than 50 mV from ``vref`` fails.
     - Row ``loop_operating_point`` (miss at most 50 mV), met at every
       corner.

Findings that were checked and held are the search margins, the small-signal
phase-margin estimate, the power split, the re-reference residue, the
cap_cmim area, the threshold divider and the noise estimate.

2. Review of the first landing
------------------------------

The landed first cut was read and run outside CI at typical, schematic. Its
faults lay in how the channel starts, in the benches and in run time. The
table below keeps them with the fix made and the test or run that covers
each.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 30 25 16

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 16
     - 1 ns logic ramps stop the cosimulation
     - serious
     - An output of the logic lands late after a rejected step, and its 1 ns
       ramp lies inside one analog step: a time step too small at 1.876 us in
       every d_cosim deck.
     - 3 ns ramps. A source puts a time point 10 ps after each clock edge, so
       no output falls inside a step that may be cut back, and the logic
       input carries its 50 fF load.
     - Every d_cosim deck running to its end with no time reversal.
   * - 17
     - False start of every d_cosim deck
     - serious
     - The low control word left F1, F3 and F4 open at the operating point,
       and the cell current charged the double layer to 2.3 to 3.6 V:
       ``transfer`` read 149 % of full scale.
     - F1, F3 and F4 close on a low control, so the all-low word is the
       reset state. The cell current starts once the reset state holds.
     - The post step fails a run whose ``we`` is more than 20 mV from
       ``vref`` at the end of reset; a recorded false start must fail it.
   * - 18
     - Metastable comparator output latch
     - serious
     - The NOR pair sat at q = qn = 1.36 V with about 130 uA through it, and
       gmin stepping failed.
     - The pair has no reset that the fixed ports could drive, and the logic
       reads no decision before it strobes. Every deck holds it not small
       through the operating point with ``.ic``, because a ``.nodeset`` is
       lost when gmin stepping fails. Power is taken from a transient.
     - Rows ``held_error_10u``, ``we_offset``, ``power``.
   * - 19
     - ``loop`` and ``noise`` at a false operating point
     - serious
     - 100 Gohm left a DC loop gain near 0.5, the loop gain never crossed
       0 dB, and the noise read 22,841 pA.
     - As finding 15.
     - Rows ``ota_pm_10n``, ``loop_stability``, ``loop_operating_point``.
   * - 20
     - Long ranges cannot run in CI
     - serious
     - At 550 to 900 time points a microsecond while the comparator strobes,
       ``ranges`` took about 2.5 hours.
     - ``xtrtol`` keeps ngspice's truncation tolerance at 7 with the logic
       present. Range 2 checks ``low`` and ``high`` every 8 cycles, range 3
       every 32 and range 4 every 64, with ``sel`` changed once a check,
       which leaves at most 6.6 mV on a 1 nF double layer after a 0.4 uA
       step. One vddd detector and one F2 driver for the channel cut the
       cost of a time point by 11 %.
     - Bench run times in the README; rows ``overrange_step_we``,
       ``overrange_step_flag``, ``overrange_step_range``.
   * - 21
     - ``overrange_step_we`` judged a pin glitch
     - serious
     - F1 closing puts a spike of about a nanosecond on ``we`` (about
       160 mV at the low-tap trip) while the double layer moves under 1 mV.
     - The rows judge v(dl) - v(ref0), the electrode's own potential, because
       the cell responds to the double layer's charge. The pin's peak is
       printed beside it.
     - Rows ``overrange_step_we``, ``reversed_we``, ``reversed15_we``.
   * - 22
     - Fragile over-range range read-out, reversed case on the tap
     - minor
     - ``step_range`` relied on two equal crossing times, and -1 uA holds
       1.750 V against a 1.7503 V tap.
     - The range is read at the last hold of the case, which must come from
       a finished search. A -1.5 uA case has its own rows.
     - Rows ``overrange_step_range``, ``reversed15_flag``,
       ``reversed15_range``.
   * - 23
     - Held-value ideal window starts early
     - minor
     - The window started at F1's gate mid-crossing, which put part of F1's
       own charge into the ideal.
     - Each capacitor's voltage is read on its ramp, fitted inside the
       window, at F1's opening and at F2's.
     - Row ``held_error_10u``; a test with an injection transient at F1's
       opening.
   * - 24
     - OTA gm under the plan at the slow crossing
     - minor
     - 0.556 mS at ss, 70 C, 3.0 V and 4.5 uA, against at least 0.6 mS.
     - The plan's floor is changed to 0.55 mS. It protects the 1.5 mV
       re-reference residue, which the droop at 10 uA sets, and the residue
       reaches 1.5 mV only near 0.51 mS. A tail of 31 copies would meet
       0.6 mS but bring gm at ff, 0 C, 3.6 V within 7 % of the 1 mS that
       gm·Rs below 1 allows.
     - ``make crossings``: gm 0.566 mS at ss, 70 C, 3.0 V, with ``held``,
       ``inl`` and ``transfer`` met there (row ``ota_gm_floor``).
