Tetrarange design review
========================

1. Findings
-----------

The channel plan was reviewed before design work by reviewers with no part in
it, who had only the specification and the plan. A second reading of the plan
added findings 13 to 15. Each finding below was shown with a concrete failing
case. Severity is serious where a row of the specification fails or the
channel stops doing its job. The last column names the row, bench or run that
covers the finding, or says that it is not built yet. Where a later finding
changed a fix, the fix says so.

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
     - Row ``model_agreement``, met at every corner by the real-number
       model, which carries the double layer and takes its parameters from
       block runs in the same bench (README, section 2).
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
       restarts the search on range 1. Since changed: every range is checked,
       every 4 cycles on range 1, 16 on range 2 and 64 on ranges 3 and 4,
       and once more at the integration's end (findings 30, 31 and 36), and
       a trip extends the next reset by 48 cycles (finding 32).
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
       search. Since changed: a reversed trip in the search ends it on the
       last range without one, with ``reversed`` and ``search_done`` set
       (finding 38).
     - Deck ``overrange``, rows ``reversed_we`` (50 mV), ``reversed_range``
       (range 2 at most), ``reversed15_we``, ``reversed15_flag`` and
       ``reversed15_range``; deck ``overload``, row ``reversed_small``.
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
     - ``held.error_noreref_mv``; row ``model_agreement``.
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
     - Rows ``we_offset`` and ``comparator_offset``, each met over 30
       fixed-seed samples at typical. The comparator's stopped samples were
       the solver trap of finding 27, cured in its bench.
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
       cost of a time point by 11 %. Since changed: range 2 every 16 cycles
       and range 3 every 64 (finding 31).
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

3. Review of the drawn core
---------------------------

The channel with its drawn core was run again in a fresh clone, where every
figure of the README came out the same. Its waveforms and netlists were read,
and runs outside CI searched between and beyond the specification's currents,
changed modes at three corners and looked for the cause of the comparator's
stopped mismatch samples. Every search ended on the expected range, and a
reset in the middle of a range-3 integration restarted the search cleanly.
The findings are listed in the table below. Where the fix is still being
made, the last column gives the rows that it touches and says that no run
shows the fix yet.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 30 25 16

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 25
     - Most of the transfer error is charge lent to the double layer, set by
       the OTA's DC gain and its slewing step
     - serious
     - In the ``transfer`` run at typical, ``we`` steps by 0.19 mV as F1
       opens and the OTA starts to slew, then rises 0.142 mV more while
       ``out`` falls 0.485 V over a range-1 integration at 5 uA (about
       70 dB of gain). Through Rs the double layer takes part of that charge
       in every conversion. With the cell settled at 5 uA on range 1 the held
       value is short by 0.12 % FS with 100 pF, 1.00 % with 1 nF and about
       1.5 % with 10 nF. A large double layer pins ``we``, so the loss does
       not grow tenfold with Cdl. A model without the gain, the step and the
       double layer behind Rs cannot meet ``model_agreement``.
     - The model must carry the OTA's DC gain, the slewing step and the
       double layer behind Rs. More gain and a smaller step (more gm, less
       capacitance on ``out``) are the first step beyond the specification.
     - Rows ``transfer`` and ``model_agreement`` (the model carries the
       gain, the step and the double layer; the document Tetrarange
       real-number model gives each one's share). ``make datasheet-runs`` holds range 1 at 5 uA until the cell has
       settled with 100 pF, 1 nF and 10 nF, and splits the 1 nF error into
       its parts (the datasheet, section 6).
   * - 26
     - The held row did not name its drawn block
     - minor
     - Nothing tied ``held_error_10u`` to the extracted core, and the
       sign-off table said "met on the schematic" because the drivers and
       the comparator in the same bench are netlists.
     - The locked row names ``cell = "integrator_core"``, and the lock is
       copied.
     - Row ``held_error_10u``, whose bench must now hold the core.
   * - 27
     - The comparator's mismatch stops are a solver trap, not a fault of the
       circuit
     - serious
     - A time step spans a regenerative flip, either the NOR pair about 7 ns
       after a strobe or the strobe's level shifter and the latch in the
       2 ns first-order step after a breakpoint. The first Newton iterate
       lands tens of volts away, ngspice retries from it, and the PSP models
       through OSDI do no voltage limiting, so the iterates run to NaN. As
       landed, 2 of 30 typical samples and 13 of 24 fast_hot seeds stop.
     - A 1 ns step limit and ``trtol`` = 1 in the comparator bench. The
       bench instead puts a vertex every 0.5 ns for 12 ns after each rising
       strobe, which also stopped no run and costs about 30 s a run against
       50 s for the step limit (the document Tetrarange design failures
       gives the counts).
     - Rows ``comparator_offset`` (30 samples at typical) and
       ``comparator_threshold_crossing``, and 24 samples at fast_hot run
       outside CI without a stop.
   * - 28
     - The same trap can stop a cosimulated run
     - serious
     - A long cosimulated search at fast_hot stopped 6.8 ns after a clock
       edge during a range-3 integration. The sign-off's own cosimulated
       decks pass only because of where their iterates land.
     - A cure for the cosimulated decks, with its cost in time points
       measured, and their benches run at fast_hot with a few fixed seeds
       outside CI and recorded. The decks put a time point every 0.5 ns for
       13 ns after each strobe (8 to 9 % more time at fast_hot).
     - ``make mismatch``: ``search`` and ``overrange`` at fast_hot with eight
       fixed samples each, none stopped (the document Tetrarange crossing
       runs, section 7), and the cosimulated rows at every corner.
   * - 29
     - The comparator and the switch drivers carry no wire loads
     - minor
     - Only the gate lines and the hold route have estimated loads. The
       latch, the NOR pair, the level shifters and the drivers' inner nets
       have none, against the rule for schematics.
     - Estimated wire loads on those nets until the blocks are drawn. They
       are in the comparator, the level shifter and the three drivers, with
       their basis in each file, and moved no trip point by the bench's 1 mV
       step.
     - The comparator's rows and the channel's rows.
   * - 30
     - Over-range on range 1 is never flagged
     - minor
     - At 20 uA the held value lies 1.41 to 1.66 V below ``vref``, past the
       ``low`` tap, and nothing is flagged. The first hold after the search
       ends reads 7 % FS high at typical (59 mV and 80 mV high at slow_cold
       and fast_hot) while the double layer gives its charge back over
       about 2.3 us. The double layer moves by 52 to 60 mV, of which 47 mV
       is the steady I·(Rs + 1/gm). No row covers it.
     - Beyond the specification: compare a range-1 held value with ``low``,
       flag it and restart the search.
     - Rows ``overrange_range1`` and ``overrange_range1_recovery`` (bench
       ``overload``): range 1 now checks both taps during integration and
       at its end, and each over-range extends the next reset (finding 32).
   * - 31
     - CI time depends on the machine by two to one
     - minor
     - The same commit ran ``.ci/run`` in 25.4 minutes on one machine and in
       46 minutes on another (``ranges`` 17.5 against 31.9 minutes).
     - Fit the 30 minutes on the slower machine. The lever is the
       ``overrange`` bench, whose step case spends 616 us searching down to
       range 4 before the step. Range 2 now checks for over-range every 16
       cycles and range 3 every 64, the long decks step up to 100 ns between
       clock edges, and the core's sign-off runs beside the channel's.
     - README run times and the open item ``ci_time``. With the voltammetry
       benches the whole of ``.ci/run`` takes 33.1 to 38.5 minutes in clean
       clones (commits f082675 and 7583810), over the 30, and stays listed
       with that figure.

Checked and held: the transfer error with 100 pF (0.12 % FS on range 1 and
0.31 % on range 2, typical), the reset state at the end of every reset, the
core's matching structure as its script draws it (common-centroid input pair
with dummies, interdigitated sinks, C1 and C2 in rows C1 C2 C2 C1 about one
centroid) and the run time of every bench in the fresh clone (``ranges``
1048 s, ``overrange`` 1017 to 1035 s a corner, ``search`` 287 to 306 s,
``comparator`` 25 to 30 s a run). The ``transfer`` deck with 10 nF reads
30 % FS on range 1 only because the cell's own Rs·Cdl of 10 us has not
settled by the judged conversion, so that figure says nothing about the
channel. The settled figures are those of finding 25.

4. Review of the specification whole
------------------------------------

The channel that met every row of the specification was run again in a
fresh clone with an empty home folder, where ``.ci/run`` passed and every
figure of the README came out the same. The plots, the model, the planted
faults, the pending list and this table were read. Searches on the model at
thirteen currents between and beyond the specification's ended on the
expected range, and mode changes on transistors (a strap changed in the
middle of a conversion, ``auto_range`` raised while strapped, a 10 nF double
layer, a small reversed current) ran to their ends at typical and fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 30 25 16

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 38
     - A small reversed current never ends the search
     - serious
     - On the model with its sequencer, searches at -50 nA and -1 uA had
       not ended after 20 ms. The held value passes ranges 1 and 2 as
       small, trips ``high`` on range 3, and the search restarts from
       range 1 for ever. On transistors at -50 nA the loop repeated every
       143 us and 36 of 40 holds sat above ``vref`` with no flag.
     - A reversed trip ends the search on the last range without one, with
       ``reversed`` and ``search_done`` set. A trip on range 1 ends it on
       range 1.
     - Row ``reversed_small`` (transistors with the logic, -250 nA, every
       corner) and the logic's testbench (-50 nA and -1 uA on the model).
   * - 39
     - The review table said what was no longer true
     - minor
     - Finding 2's coverage said that the model was not built, and finding
       11's that ``comparator_offset`` had no figure.
     - Both lines now name the rows that cover them.
     - This document.
   * - 40
     - A limit of a tool listed as a design item
     - minor
     - The open item ``flow_lvs`` is the flow's ``make lvs``, which does not
       run an LVS on this platform, but its reason read as a design item.
     - The reason starts with 'tool:' and says what the flow writes.
     - The pending list.
   * - 41
     - The channel's input resistance more than doubles the double layer's
       settling
     - minor
     - With 10 nF and Rs = 1 kohm the error after a current step on range 1
       fell by about 0.835 a conversion, a time constant near 25 us set by
       (Rs + 1/gm)·Cdl. The held value's gain is also about 2 % short at
       7.5 uA on range 1 with 1 nF.
     - A lower input resistance with the settled-accuracy work.
     - Not built. The row ``transfer_settled`` is planned with the settled
       accuracy and listed as an open item.
   * - 42
     - The datasheet gave no absolute gain
     - minor
     - The integrating capacitance is 20.09 pF at typical and 18.10 pF at
       fast_hot, so the same current reads about 10 % more at fast_hot. The
       rows divide by each corner's capacitance and say nothing of the
       calibration that a chip team must make.
     - The datasheet gives the integrating capacitance and the held volts
       per unit charge at each corner, untrimmed, and names the system
       calibration that removes them.
     - The datasheet, section 6.
   * - 43
     - The hold moves inside ``hold_valid``
     - serious
     - Strobes and a tap change inside it kicked the hold 13.8 to 23.5 mV
       below ideal.
     - Seven re-reference cycles, ``hold_valid`` a cycle clear of every edge.
     - Row ``held_valid_window``, the logic's testbench.

5. Review of the plan for the voltammetry mode
----------------------------------------------

The plan for the cyclic-voltammetry mode, every block drawn and settled
accuracy was read against the specification, hunting what breaks at limits,
on errors and at mode changes. Each finding was checked against the circuit
as built before the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 30 25 16

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 32
     - A recovery rule that waits for ``we`` never ends
     - serious
     - In reset ``we`` sits at ``vref`` + offset + I/gm, 33 mV under a
       lasting 20 uA, so a rule that holds reset until ``we`` is within
       20 mV of ``vref`` keeps the channel in reset.
     - A fixed extension of the reset after every over-range, 48 cycles
       (12 us), about five times (Rs + 1/gm)·Cdl with 1 nF and 1 kohm.
     - Rows ``overrange_range1`` and ``overrange_range1_recovery`` with a
       lasting 20 uA, and the logic's testbench, which counts the
       extension.
   * - 33
     - The upper CV over-range tap lies outside the comparator's input range
     - serious
     - At 3.0 V the PMOS preamplifier has no current above about 1.85 V, so
       a tap near 2.2 V is decided by the latch's own offset, and a tap
       taken from ``vdda`` moves past the span's extreme or the OTA's reach
       with the supply. On range 4, -50 nA would saturate ``out`` with no
       flag.
     - A CV tap pair ratiometric to ``vref``, the upper one with its own
       input path, each between the span's extreme with bcs capacitors and
       the OTA's reach at slow_cold.
     - Rows ``comparator_cv_high_tap``, ``comparator_cv_low_tap``,
       ``ota_cv_reach`` and ``cv_overrange``.
   * - 34
     - Release leaves C2b charged in CV mode
     - serious
     - With C2b's plate on ``vssa`` through release, F4 charges C2b to
       ``vref``, 6.2 pC that reconnection drives into ``we`` and ``out``.
     - C2b's plate goes to ``vssa`` only in re-reference and returns to
       ``vref`` with the rest of C2 in release.
     - Rows ``cv_zero``, ``cv_transfer`` and ``cv_sequence`` (the CV
       scenarios of the logic's testbench), and the planted fault
       ``cv_plate_grounded_through_release``, which keeps F6 closed through
       release and which ``cv_sequence`` catches. On the model the plate
       left on ``vssa`` moved the CV holds by only 0.3 mV, because
       reconnection empties C2 while F1 is closed.
   * - 35
     - A compressed scan judges the bench, not the channel
     - serious
     - Forty range-1 conversions across a 0.3 V scan and back is
       3.3 mV/us, so Cdl·dE/dt is 3.3 uA with 1 nF, and the cell's own
       Rs·Cdl lag puts 29 % FS between a window's charge and Cdl·ΔE.
     - Only the faradaic source sees E, and the cell's far node stays at
       ``vref``. The ideal is the source's charge with Rct's current. The
       full scan with Cdl·dE/dt runs on the model.
     - Rows ``cv_scan``, ``cv_inl`` and ``cv_inl_span`` (the scan spans
       0.9 of the half scale either way at each corner, its source scaled
       with the corner's capacitance), and ``make cv``. The compressed
       scan still moves the double layer's own potential, I·(Rs + 1/gm),
       fast enough to take up to 70 mV from a window with 1 nF, so the two
       rows judge the charge that the electrode passed through Rs and print
       the error against the source's charge beside it.
   * - 36
     - Lesser points of the CV plan
     - minor
     - Range 1's last check could fall five cycles before the end; three of
       eight C2 units leave 0.42 V for positive currents against a 0.45 V
       INL span; no output marks an offset-binary hold; an over-ranged CV
       hold shifted by 0.5 V would go below ground; F1's break-before-make
       gap shows only with F2's gate load.
     - Ranges 2 to 4 end with a check in their last four cycles. Range 1
       strobes ``low`` in isolate on the finished hold, and in CV mode
       checks ``cv_low`` in cycle 7 and ``cv_high`` on the finished hold in
       re-reference cycle 0, before C2b is shifted. C2b is four
       units in twelve, which puts the zero near ``vref`` - 0.5 V; a ``cv``
       status output; no shift after an over-range; the gap judged in the
       assembly once every block is drawn.
     - Rows ``cv_overrange_flag`` (steps to +8.5 and -8.5 uA just past the
       span), ``overrange_range1`` (20 uA on range 1, which the OTA slews
       past ``low`` only in the last half cycle at slow_cold),
       ``cv_overrange_hold``, ``cv_inl`` and ``cv_sequence``. The row
       ``f1_break_before_make`` is not built yet and is listed as an open
       item.
   * - 37
     - A Miller second stage makes the settled step worse
     - serious
     - Ramping ``out`` at 0.25 V/us takes S/ωu at a Miller amplifier's
       input, 0.8 to 2 mV at 20 to 50 MHz, against 0.21 to 0.33 mV in the
       single stage.
     - The option is dropped. The settled-accuracy work keeps the single
       stage and raises its DC gain.
     - Not built. The row ``transfer_settled`` is listed as an open item.
