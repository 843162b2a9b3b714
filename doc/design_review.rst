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
     - On ranges 2 to 4 the comparator checks ``low`` and ``high`` every
       four cycles. A trip ends the integration, flags ``overrange`` and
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
     - A bench-only 100 Gohm across C1 + C2 gives the phase a DC path. See
       also finding 15.
     - Rows ``ota_pm_10n``, ``loop_stability``, ``noise_range4``.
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
     - Swing to 0.5 V and gm of at least 0.6 mS are required at that
       crossing, which is run for ``held`` and ``inl`` outside CI.
     - Crossing runs of ``held`` and ``inl`` (not run yet, pending).
   * - 11
     - Offset budgets leave no room for a 30-sample estimate
     - minor
     - With sigma of 1.7 to 1.8 mV, a fixed 30-sample set fails
       ``we_offset`` 8 to 18 % of the time.
     - OTA sigma at most 1.5 mV, comparator at most 2.5 mV.
     - Rows ``we_offset`` and ``comparator_offset``.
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
     - Not built yet. Layout is pending, with this rule in its row.
   * - 14
     - OTA and comparator could each take the whole bias input
     - serious
     - With an input diode in each block, the channel splits 5 uA in two,
       so gm halves and the droop doubles, while each block's own bench
       ran with all of it.
     - The only bias diode is in the OTA. The comparator's ``ibias`` drives
       gates only. The comparator bench is biased through the OTA's diode,
       and ``held``, ``inl`` and ``offset`` run on the whole channel.
     - Benches ``comparator``, ``held``, ``inl``, ``offset``.
   * - 15
     - The 100 Gohm alone cannot set the integrate-phase output
     - serious
     - Rct of 10 Mohm against 100 Gohm gives a DC loop gain near 0.5, so the
       output settles near 1.8 to 2.1 V instead of the 0.6 and 1.6 V targets,
       and the margin is never judged at low output.
     - Rct is left out of ``loop`` and ``noise``, where it matters only below
       about 160 Hz. A servo sets the cell current until the output reaches
       each target.
     - Row ``loop_operating_point`` (miss at most 50 mV).

Findings that were checked and held are the search margins, the small-signal
phase-margin estimate, the power split, the re-reference residue, the
cap_cmim area, the threshold divider and the noise estimate.
