Tetrarange design failures
==========================

1. Failures met
---------------

Each design failure met while the channel was built is listed below with its
cause and the fix. They were met in schematic simulation, except the rows
that name the drawn core, its layout or a CI run on it.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - Every d_cosim deck stopped with a time step too small at 1.876 us,
       when F3 and F4 first opened after reset (transfer bench, typical).
     - Icarus cannot go back in time. When ngspice rejects a step across an
       output of the logic, the output lands late, and a 1 ns dac_bridge ramp
       then lies wholly inside one analog step.
     - Logic ramps of 3 ns. The transfer deck then ran to its end.
   * - The transfer deck ran to its end but printed "time reversal ... in
       Icarus Shim VPI" ten times, and the sign-off run counted it as
       failed.
     - ngspice advances Icarus over a step before its truncation check. When
       a logic output falls inside that step and the step is then cut back,
       the analog time moves behind Icarus.
     - A source with a vertex 10 ps after each edge of the 4 MHz clock
       (``bench/logic.inc``) puts an analog time point there, so no output
       of the logic falls inside a step that may be cut back. No reversal
       was printed over the whole transfer deck, and it added 3 % of time
       points.
   * - The transfer deck read 149 % of full scale.
     - A false start. The logic's outputs are low at the operating point,
       which left F1, F3 and F4 open, and the cell current charged the double
       layer to 2.3 to 3.6 V before reset took effect.
     - F1, F3 and F4 now close on a low control, so that the all-low word is
       the reset state, at the operating point and with vddd absent. The cell
       current starts 0.5 us after the start, once the reset state holds. The
       post step fails a run whose ``we`` is more than 20 mV from ``vref``
       at the end of reset, and a recorded false start in ``tests/cases``
       must fail it.
   * - The search deck lost its operating point with every switch open.
     - The same low control word left ``x`` and ``hold`` floating.
     - The reset state on the all-low word, as above.
   * - Every corner ran at the typical supplies and bias current.
     - The decks' shared file set ``vdd``, ``vddd`` and ``ibias`` again
       after the corner's header, and ngspice keeps the last of two
       ``.param`` lines for a name.
     - The benches no longer set them.
   * - The transfer and ranges decks found no operating point.
     - The spare capacitor pair that measures the corner's capacitance was
       charged from current sources, which left its plates with no DC path.
     - The plates are driven by voltage ramps through the integrator's swing
       and the capacitance is taken from the current.
   * - Cosimulated decks took about 900 time points a microsecond, so the
       four-range run needed about 2.5 hours.
     - ngspice lowers ``trtol`` from 7 to 1 once XSPICE devices are present,
       and the sequencer strobed the comparator every other cycle with a tap
       change at each strobe. Each strobe costs 200 to 500 points.
     - ``xtrtol`` keeps ``trtol`` at 7 (``[spice]`` of the sign-off
       configuration), which halved the points of a 12 us range-1 run. Ranges
       3 and 4 check every 32 cycles and swap the tap order on every other
       check, so ``sel`` changes once a check.
   * - The four-range run was stopped by its 25-minute time-out in CI, with
       the other benches sharing the cores.
     - About 261,000 accepted time points at about 6 ms a point (26 minutes
       alone at typical). Range 4 costs about 100 points a microsecond: 40
       from the time points at the clock edges and about 480 for each
       over-range check every 8 us, whose four strobe edges cost about 120
       points each in the first 10 ns. A point costs 3.3 Newton iterations
       over about 190 PSP devices.
     - The time-out is 60 minutes (38 minutes taken in CI), and 50 for the
       over-range run, which CI stopped at 30. The run still misses a
       15-minute budget.
       A vddd detector and level shifter shared by the switches would cut
       the cost of a point.
   * - With ``reltol`` = 1e-3 the cosimulated decks stopped with a time step
       too small at strobes.
     - Not found. The stops fell inside the latch's regeneration after a
       strobe edge.
     - Kept at 1e-4.
   * - The INL post step missed the hold of the last conversion.
     - With the reset added at the start, the run ended before F4 closed on
       the last hold.
     - The run ends three cycles after the last conversion.
   * - The over-range row judged a pin glitch.
     - Each time F1 closes, ``we`` shares charge with ``out`` for about a
       nanosecond (0.13 to 0.15 V per volt of ``out`` - ``we``), while the
       double layer moves less than 1 mV.
     - The rows judge the electrode's own potential, v(dl) - v(ref0), and
       the pin's peak is printed beside it.
   * - The over-range range read-out passed only because ``search_done`` and
       ``overrange`` rose on one clock edge and their crossing times came out
       equal.
     - The range was read relative to a crossing of another signal.
     - The range is read at the last hold of the case, which must come from a
       finished search. The reversed case at -1 uA sits on the high tap, so
       a -1.5 uA case with its own rows was added.
   * - The held-value error carried about +1 mV of bias.
     - The ideal window started at F1's gate mid-crossing, where ``out`` -
       ``we`` is still moving with F1's own charge.
     - Each capacitor's voltage at either end of the window is read on its
       ramp, fitted from 20 to 80 ns inside the window. A test adds a 5 mV
       injection transient at F1's opening and must leave the ideal alone.
   * - The comparator's NOR set-reset pair sat metastable at the operating
       point (q = qn = 1.36 V, about 130 uA), so gmin stepping failed and
       ``held``, ``inl`` and 12 of 30 ``offset`` samples lost their operating
       point.
     - A cross-coupled pair with no reset. A ``.nodeset`` does not hold it,
       because source stepping after a failed gmin stepping lands on the
       balance again.
     - The pair has no reset that the fixed ports could drive, and the logic
       reads no decision before it strobes, so the decks hold it not small
       through the operating point with ``.ic``, with the reason beside it.
   * - Two of 30 comparator mismatch samples stopped with a time step too
       small, named at node ``vref``.
     - Newton failed during a near-balanced decision, with both latch outputs
       at 0.5 to 0.8 V for 6 to 13 ns while they drive the NOR pair. The node
       named was only the first free node in ngspice's list.
     - A 20 uA tail source at vdda with the clocked switch below it resolves
       faster and no longer kicks the preamplifier's bias. No failure in 20
       latch-only ramps or 60 mismatch samples.
   * - Cosimulated runs stopped with a time step too small about 10 ns after
       a strobe, while the decision changed.
     - The comparator's output inverter drove only the ideal bridge into the
       logic and switched in a few picoseconds.
     - The bench loads ``decision`` with 50 fF for the logic's pin and route.
       The search deck then ran to its end where it had stopped at 43 us.
   * - The comparator bench took about 70 CPU-minutes for its 31 runs.
     - A strobe every cycle over 313 cycles, with 37 rhigh strips and a
       decoder of 24 devices in every time point.
     - 61 strobes with coarse steps away from the trip points, 5 rhigh strips
       trimmed for their head resistance, and a tree of 12 transmission gates.
       About 39 s a run.
   * - The loop bench's servo found a false operating point (``we`` near
       -0.5 V, the OTA railed, F1's leakage carrying the output current), and
       the loop gain never crossed 0 dB.
     - A servo of enormous gain against 100 Gohm, where picoamperes of
       leakage carried the current.
     - 10 Mohm across C1 + C2, the cell current computed from the target and
       corrected once, and a case with ``we`` more than 50 mV from ``vref``
       fails.
   * - The noise estimate read 759 pA at a correct operating point, 80 % of it
       from 10 to 100 MHz.
     - Referred through ngspice's input noise, the double layer shunts the
       faradaic source at high frequency and inflates the wideband part.
     - The output noise at ``hold`` is referred to the input through the
       ideal integrator with the measured C1 + C2 and weighted by the range-4
       window.
   * - The noise estimate missed its stretch row (62.8 pA at typical against
       50 pA).
     - OTA flicker noise amplified by Cdl/C: the folding sinks carried 58 %
       of the power and the input pair 34 %, mostly from 100 Hz to 10 kHz.
     - Three attempts on the sinks, each run by ``signoff sim`` of ``noise``
       (schematic). 88u/4u (four times the area at the same W/L) gave 49.0,
       47.5 and 51.5 pA at typical, slow_cold and fast_hot, still missed at
       fast_hot. 132u/6u gave 45.6 and 47.9 pA at typical and fast_hot, but
       the longer channel raised the sinks' current from 53 to 61 uA. 116u/6u
       keeps 54 uA and gave 45.6, 44.4 and 47.8 pA, and was kept.
   * - F1 never opened in the held, inl and offset decks.
     - The phase parameter was named ``nint``, which ngspice reads as its
       built-in function, so the conversion length came out as 10 cycles.
     - Renamed to ``ncycles``.
   * - The loop post step rejected every operating-point file.
     - The table reader wants two rows, and an operating point writes one.
     - A reader of its own for operating-point files, with a test.
   * - The folding nodes fell to 0.17 V with the sinks in triode.
     - The cascode-bias current was halved without resizing the diodes.
     - The NMOS cascode diode was lengthened to 8 um.
   * - The cascodes could not source 10 uA at slow_cold.
     - The first current split left only 12 uA in each cascode.
     - A 70 uA tail and 55 uA folding sinks.
   * - F2b injected 3.6 mV onto the hold at out = 0.65 V, over its 2 mV
       budget.
     - Unbalanced charge of the transmission gate.
     - Half-size dummies on the hold side, now 0.6 mV.
   * - The vddd detector drew about 3 uA.
     - Its pull-up had its gate on vssa.
     - Gate moved to vddd, with a 60 um long device.
   * - The four-range run stopped with a time step too small at 37.5 us
       with reltol 2e-4, tried to cut its time points by 14 %.
     - A looser Newton tolerance at the strobes, as with 1e-3 before.
     - reltol stays 1e-4. The time was cut instead by one vddd detector and
       one F2 driver for the channel (11 % less time a point) and by fewer
       over-range checks (every 8 cycles on range 2 and every 64 on range 4).
   * - F1 opened for 0.1 to 1.3 us while vddd rose, at every corner of the
       start-up run (3.3 V across it at typical).
     - A level shifter's cross-coupled pair has no drive while vddd is
       absent and powers up either way. The detector releases ``absent`` at
       about 0.64 V of vddd, before vddd can flip the pair (0.68 to 0.76 V).
     - The level-shifter cell pulls its output low from ``absent``, the state
       of a low input, so every switch driver and the comparator's shifters
       power up in the reset state.
   * - The comparator bench stopped with a time step too small at a strobe's
       rising edge at ff, 70 C, 3.0 V (a crossing run).
     - The bench's OTA follower, which only biases the comparator, drove
       nothing and kept 20 dB of loop gain at 6 GHz.
     - The follower carries 10 pF, as C1 loads the OTA in the channel. The
       case is the row ``comparator_threshold_crossing``.
   * - pSD too close to the gate ends of a trial transistor in the core's
       layout (pSD.i, pSD.j).
     - Gate contacts at one end only from the kit's generator.
     - Gate contacts at both ends.
   * - The generator's Metal2 gate bar came 0.15 um from the source and drain
       strips (M2.b).
     - ``viagate`` with joined gates.
     - No ``viagate``, and one via of the script's own on the contact bar.
   * - The input pair's guard ring failed TGO.f (0.84 um against 0.86 um).
     - Its diffusion was drawn at the minimum 0.3 um.
     - A diffusion width of 0.5 um.
   * - LVS failed with F2b's drains and sources floating.
     - Partial via coverage raised its Metal2 strips clear of the drops.
     - The drops overlap every strip by 0.5 um.
   * - The first drawn core coupled ``out`` to ``hold`` with 19.4 fF (about
       1.8 mV of held value).
     - F2b's Metal2 strips ran the full finger length beside each other.
     - F2b's Metal2 covers only the lowest 15 % of its strips and the hold
       track runs beside the switch row: 10.1 fF.
   * - The four-range run took 35 minutes on the drawn core at typical with
       six other runs on the cores, over the CI budget.
     - The extraction splits the input pair and the sinks into their drawn
       units and adds 324 capacitors, so a time point costs more, and range 4
       spent 60 of its 100 points a microsecond in over-range checks.
     - Range 4 checks every 64 cycles and range 2 every 8, which still leaves
       at most 6.6 mV on a 1 nF double layer after a 0.4 uA step.
   * - The cosimulated search and over-range runs stopped at fast_hot with a
       time step too small (cause unrecorded) about 7 ns after a strobe, as
       the comparator decided, on the schematic and on the drawn core alike.
     - The shared level-shifter cell had taken the switches' 1 um pull-ups,
       so the strobe's edge into the latch was faster than before. Changing
       the shifter's sizes, loading the output pair or the decision differently
       each let the stopped run finish, so the exact mechanism was not found.
     - The cell keeps the comparator's former sizes (0.5 um devices, 1.5 um
       pull-ups) for every use, and the runs solve with KLU, which finished
       all four stopped decks where Sparse 1.3 had stopped (pivrel 1e-2 and
       vntol 1e-5 did not). abstol 1e-11 and a 50 ns delay on the decision
       into the logic did not help either.
   * - The start-up run had not finished after 30 minutes at any corner in
       a CI run with KLU as the channel's solver.
     - Not found. The configuration had recorded 23 to 26 s a corner for
       the same deck on the schematic.
     - The start-up deck selects Sparse: 39 s a corner alone on the drawn
       core, all three start-up rows met at typical, slow_cold and fast_hot
       (signoff sim).
   * - The CI run on the drawn core took 46 minutes (commit c649571), over
       the 30 aimed for.
     - The sign-off run starts the over-range runs only once the runs of the
       locked rows have all been started, 14 minutes in, and each then takes
       25 to 30 minutes, most of it the search from 10 nA down to range 4.
       Putting the over-range bench first among the benches did not move it.
     - Range 2 checks for over-range every 16 cycles and range 3 every 64,
       the long decks step up to 100 ns between clock edges, time points sit
       on a falling edge only before a strobe, and the core's sign-off runs
       beside the channel's. The CI run on commit 383b42e took 25.3 minutes,
       on a machine where it was not compared with the 46-minute one, and
       the over-range runs took 11.3 minutes at most. The open item
       ``ci_time`` stands until the slower machine is shown.
   * - Mismatch samples of the comparator bench at fast_hot stopped with a
       time step too small at a strobe's edge, 4 of 8 seeds, named at nodes on
       the tap divider.
     - The strobe kicks the selected tap through the selector and the
       preamplifier's gate, and the 1.65 Mohm string holds the taps loosely.
       This load changed where the stops fell, not whether they happened (see
       the next row).
     - 0.5 pF of cap_cmim on each tap, kept because it holds the taps against
       the kick.
   * - The same stops, searched for in a set of 40 comparator runs (the 30
       typical samples, 8 fast_hot samples, fast_hot nominal and at 3.0 V),
       of which 4 stopped with the sign-off options. Every stop fell within
       8 ns after a strobe's rising edge, many on the edge's breakpoint itself,
       and none of solver options, wire loads and ideal stand-ins for each
       part of the comparator cleared them.
     - A solver trap, not a fault of the circuit. A time step that starts on
       the strobe's breakpoint or spans the latch's or the output pair's
       regeneration throws the first Newton iterate tens of volts away
       (finding 27 of the design review gives the nodes). ngspice retries
       the shorter step from that iterate rather than from the last accepted
       point, and PSP through OSDI does no voltage limiting, so the iterates
       run to 1e10 V and NaN, and the node named is only the first free node.
       Whether a run stops depends on where the iterate lands, which is why
       options, loads and seeds moved the stops about.
     - Short steps through each decision. The comparator bench puts a vertex
       every 0.5 ns for 12 ns after each rising strobe. With the wire loads of
       the comparator in place (``signoff sim`` of ``comparator``, schematic):
       as landed 7 of 26 runs stopped at fast_hot (24 samples, nominal, and
       3.0 V); vertices 1 ns apart stopped 1 of 22; 0.5 ns apart 0 of 26 at
       fast_hot and 0 of 32 at typical (30 samples, nominal, 3.0 V), about
       30 s a run. A 1 ns step limit over the whole run with trtol = 1 also
       stopped 0 of 26 at fast_hot, at 50 s a run. An RC of 4 ns driven from
       the strobe, which limits the step only through its truncation error,
       stopped 4 of 15, because the step off the edge's breakpoint stayed long.
   * - The logic testbench around the real-number model kept the search on
       range 1 after the vote patterns 1101 and 0111, which must move it on
       to range 2. Around its former behavioural cell it had passed.
     - The cases switch the current between 3 uA and 0.2 uA from one
       conversion to the next. With 1 nF the charge that the double layer
       keeps from 3 uA, about Cdl·(Rs + 1/gm)·2.8 uA, runs into the next
       integration and pulls that hold below ``thr``.
     - The vote cases run with a 100 pF double layer, the smallest that the
       specification names. Every other case keeps 1 nF.
   * - The planted fault with F4's gate lines swapped in the integrator
       stopped the model bench's reference run at its operating point (time
       step too small, named at node ``vref``), which is a crash and not a
       caught fault.
     - With the lines swapped F4 is open in reset while F2 is open too, so
       the hold has no DC path at the operating point.
     - The planted circuit fault swaps F2's gate lines instead. Its reference
       run converges, and ``model_agreement`` reads -449 to -545 mV at the
       three corners.
   * - The model bench rejected the OTA sweep's record (scale does not
       ascend).
     - A nested DC sweep repeats its inner scale for each outer value.
     - The deck writes the rows against their index and the input as a
       column of its own.
   * - The model bench stopped on the Randles cell's ``rs=1k``.
     - The project's SPICE number reader knew no k, g or t suffix.
     - The suffixes were added, with a test.
   * - The fitted switch charges came out near 1e-29 C.
     - The unit charge was divided out twice in the least-squares matrix.
     - Fixed, and a known-answer test recovers six charges exactly.
   * - Overrides given to the model after its parameter file changed nothing.
     - Icarus returns the first of two plusargs with the same name.
     - Overrides go first, as the model's document says, and the bench
       passes each parameter once.
   * - The model's run bench did not compile and then stopped in Icarus 13.
     - ``solve`` is a reserved word of SystemVerilog, and Icarus 13 cannot
       switch a ``case`` on a string or drive a wire from a string compare.
     - The task is named ``substitute``, and the run mode is chosen by
       ``if`` on a string variable.
   * - A long cosimulated search at fast_hot stopped with a time step too
       small 6.8 ns after a clock edge, during a range-3 integration
       (finding 28 of the design review).
     - The solver trap of the comparator bench (above), met at the strobes
       of the cosimulated decks.
     - The cosimulated decks put a time point every 0.5 ns for 13 ns after
       each falling edge that carries a strobe (``bench/logic.inc``). The
       cosimulation wrapper toggles a marker half a cycle ahead of each such
       edge, and a chain of XSPICE delays and a bridge turn it into time
       points, so quiet cycles get none. Cost at fast_hot (``signoff sim``,
       drawn core, alone on the machine): ``transfer`` 2.05 to 2.21 minutes
       (22,964 to 27,385 points), a range-3 conversion 68.5 to 74.5 s.
       trtol = 1, the other cure known, costs 1.5 times the points (design
       review, finding 28). The mismatch runs at fast_hot (``make mismatch``)
       are recorded below.
   * - After the time point at each falling clock edge was left out, the
       cosimulated ``transfer`` deck printed 36 time reversals in Icarus.
     - The cosimulation's clock rises at 125 ns and every 250 ns after, so
       the remaining vertex, at multiples of 250 ns, fell on the falling
       edges, and the rising edges, where most outputs change, had none.
     - The vertex sits 10 ps after each rising edge (125.01 ns and every
       250 ns after). ``transfer`` then ran without a reversal.
   * - The power-by-block run, on a copy of the assemblies with a zero-volt
       source in each block's supply, found no operating point at typical
       (dynamic gmin, true gmin and source stepping all failed, then the
       transient operating point stopped with a time step too small).
     - Not found. The same copy converged at once with Sparse, and the
       product's power deck converges with KLU.
     - The power-by-block deck selects Sparse. Its total, 454.79 uW, equals
       the power deck's 454.8 uW at typical.
   * - The settled-transfer runs with 100 pF and with the cell current alone
       gave no figure.
     - Their 40 us held eight range-1 conversions, and the post step judges
       settling over the last eight after the first.
     - Both runs last 60 us (twelve conversions), as the 1 nF run does.
   * - The planted fault ``f2_gate_lines_swapped`` no longer applied after
       F5 and F6 were added to the integrator assembly, so the fault could
       not be planted.
     - The patch still carried the old lines of ``circuit/integrator.spice``.
     - The patch was made again from the new file. A fault patch is made
       again in the change that moves the lines it touches.
   * - The crossing and datasheet configurations would have failed their
       LVS and netlists after F6's cell was added.
     - They list the core's schematic files themselves, and still named the
       old set.
     - ``switch_shift`` and ``tap_amplifier`` were added to every
       configuration that names the core's or the comparator's files.
   * - In the voltammetry sequence no over-range ever tripped (the
       testbench's CV over-range cases, model).
     - The trip checks compared the three-bit ``sel`` with two-bit tap
       codes, so with ``sel[2]`` high no check matched.
     - The checks compare ``sel[1:0]``.
   * - The model's CV holds were 6.25 mV low at -2.45 uA against the
       transistors (``cv_agreement`` at typical, schematic core).
     - The hold's own capacitance rises from 0.634 pF at 1.15 V to 0.795 pF
       at 1.65 V, and the model took the value at 1.15 V for the whole
       shift.
     - The model bench fits the capacitance at both levels, and each model
       step uses the chord between them. The error fell to +0.22 mV.
   * - The zero predicted for the CV hold at zero current was 12.3 mV below
       the held value (``cv`` deck at typical, schematic core), against
       8 mV.
     - The zero took the hold's capacitance from one step of the ADC load's
       plate with the hold already shifted (1.15 V), where it is smallest.
       The shift spans 1.15 to 1.65 V, and the held value also carries the
       normal conversion's offset at zero current (+5.1 mV, same deck with
       ``cv_mode`` low).
     - The deck steps the plate at both ends of the shift and the zero uses
       the mean capacitance. On the extracted core the error was 6.7 mV.
   * - A voltammetry over-range just past the span (+7.5 uA and -7.5 uA on
       range 1) went unflagged, and the first conversion after each step
       held short by 0.3 V (``cv`` deck at typical, extracted core).
     - On range 1 the sequencer checked ``cv_high`` last in integrate cycle
       5, before a -7.5 uA output passes it. The deck also stepped the
       current 1.5 us before its first conversion, while the double layer
       still took a third of the charge.
     - Range 1 in CV mode now checks ``cv_low`` in cycle 7 and ``cv_high``
       on the finished hold in re-reference cycle 0, before C2b is shifted.
       The deck steps each current at the start of an 8 us reset and uses
       8.5 uA just past the span.
   * - The amplifier of the ``cv_high`` tap had 51 degrees of phase margin
       with a right-half-plane zero near crossover.
     - Its output device, at twice the mirror's width in strong inversion,
       had about the first stage's transconductance.
     - A wide output device in weak inversion (16 um by 2 um) and 100 kohm
       in series with the 1 pF Miller capacitor: 75 to 77 degrees at every
       corner.
   * - The amplifier's loop bench found no crossing at slow_cold.
     - With the loop opened by 1 Tohm and 1 TF, KLU's operating point failed
       and fell back to a transient one, which left ``cv_high`` at ``vdda``.
     - The deck selects Sparse, as the noise deck does, and the measurement
       rejects an output away from ``vref``·45/33.
   * - The voltammetry scan on the model would have run for hours in Icarus.
     - The model's 4 MHz clock and its steps cost about 70 and 180 us of CPU
       each in Icarus.
     - ``make cv`` runs the same sources in Verilator with a 125 ns step; the
       results agree with Icarus to nine digits.
   * - The recovery after a lasting 20 uA on range 1 read 4.8 % FS
       (``overload`` at typical, schematic core).
     - The deck dropped the current inside the last flagged conversion's
       extended reset, 6.6 us before the next integration, so the double
       layer had not settled from 20 uA to 5 uA (2.3 us time constant).
     - The deck drops the current while a flagged conversion integrates, so
       that its extended reset follows the drop, as on the chip when an
       overload ends. The figure is then 1.48 % FS.
   * - The model bench grew from 1.7 to 5.5 minutes a corner once it ran a
       CV transistor reference beside the 1 nF one.
     - Both reference decks stepped at most 2 ns, a floor of 500 points a
       microsecond, and started the cell current at 0.5 us, so the 1 nF
       double layer needed eight conversions to settle.
     - A 20 ns step limit (the held values moved by at most 10 uV), the cell
       current applied in the reset state at the operating point, and five
       and three plus three conversions: 274 s a corner at typical with
       other runs on the machine.
   * - At slow_cold the first conversion under a lasting 20 uA on range 1
       was not flagged, and the conversion after the overload read
       23.6 % FS off (``overload`` in the CI run of dd83c65, extracted
       core; typical and fast_hot met).
     - Range 1's last low strobe rose in integrate cycle 7, 125 ns before
       the end. At slow_cold the OTA slews ``out`` at about 0.64 V/us
       against the 1 V/us of 20 uA on 20 pF, and passed the low tap only
       after that strobe (0.49 V at the strobe, 0.38 V held). Unflagged,
       the conversion took no extension, and the next ones fell 3 us after
       the drop to 5 uA, while the double layer still settled.
     - The low strobe of range 1's end check falls in isolate, on the
       finished hold; a trip in cycle 7 could not have ended the
       integration sooner. ``overload`` at slow_cold (signoff sim): none
       missed, recovery 1.11 % FS. The logic's testbench now requires the
       20 uA conversions to be flagged in isolate.
   * - The voltammetry scan spanned only -0.82 to +0.80 of the CV half scale
       at slow_cold, short of the -0.9 to +0.9 over which ``cv_inl`` is
       asked (``cv_scan`` in the CI run of dd83c65, extracted core; 0.89 and
       0.88 at typical, 0.98 and 0.96 at fast_hot).
     - The source's amplitude was a fixed 4.55 uA, while the half scale in
       current follows the corner's capacitance, 10 % more with wcs
       capacitors and 10 % less with bcs ones.
     - The amplitude scales with the kit's MIM capacitance per area of the
       corner (4.8 uA at typical), and the row ``cv_inl_span`` judges the
       shorter side of the span against 0.9. ``cv_scan`` at fast_hot
       (signoff sim): 0.915 of the half scale.
   * - With the voltammetry benches ``.ci/run`` took 37.1, 36.6, 33.1 and
       38.5 minutes in clean clones on this machine (commits dd83c65,
       509f543, f082675 and 7583810), over the 30 minutes kept to.
     - The runs add up to 206 to 243 minutes on eight cores, of which the
       voltammetry, overload, CV tap and OTA reach benches are 65 to 70,
       so even a perfect packing needs 26 to 30 minutes before the planted
       faults (about 4 minutes) and the build. Most time points follow the
       comparator's strobes: in ``cv_scan`` 55 % lie within 30 ns after
       the clock edges where strobes rise, each strobe several hundred
       points.
     - Not fixed. The open item ``ci_time`` carries the figure. The levers
       left are the points a strobe costs in the cosimulated decks (the
       0.5 ns vertices after each strobe, put there because steps across
       the latch's flip stopped runs at fast_hot) and fewer strobes in the long
       searches of ``overrange``; neither was run here.
   * - With the sequencer the hold left the 8 mV of ideal inside
       ``hold_valid`` at every corner: -17.97 mV at typical, -13.81 mV at
       slow_cold and -23.48 mV at fast_hot, about 3 ns after the clock edge
       in the middle of the window (``held`` with the sequencer, extracted
       core), while 5 ns before the window closed it lay within 1.2 mV. The
       ``held`` deck had driven the switches from PWL phases with the
       comparator idle and read the hold at one instant, so it never showed.
     - ``hold_valid`` covered re-reference cycles 1 and 2, where the
       comparator strobed ``thr`` and then ``high`` on the isolated hold. As
       a strobe falls the latch's tail and inputs fall from ``vdda``, the
       preamplifier's outputs go about 2 V below ``vssa``, and the input
       pair's tail and the selected tap follow. The input pair's gate
       capacitance carries that to the hold, whose plate ``x`` reaches
       ``vref`` only through F3 and 200 ohm, so for a few nanoseconds ``x``
       moves with it (12.6 mV of the hold's 18.2 mV at typical). A deck of
       the channel held in re-reference with the comparator strobed as in
       the sequence (run here and not kept, extracted core) gave
       -18.8 mV at typical, -7.6 mV with the latch's input pair cut from
       16 to 2 um2, and -3.8 mV with a cascode under the preamplifier's
       pair as well; the tap change still reached the hold through the
       pair's well.
     - The sequencer's re-reference lasts seven cycles: ``thr`` is strobed
       in cycle 1 and ``high`` in cycle 2 as before, cycle 3 is left for the
       kick to die away, ``hold_valid`` covers cycles 4 and 5, and F4 closes
       a cycle after it falls. A range-1 conversion takes 21 cycles rather
       than 18. ``held`` (signoff sim, extracted core, before the latch change
       below) then read 0.49, 1.18 and -0.70 mV at the worst instant of the
       window, within 0.03 mV of its end. The logic's testbench fails any
       switch, tap or strobe edge within a cycle of ``hold_valid`` and any
       status change inside it.
   * - With the new sequence ``cv_zero`` read 8.06 mV at fast_hot, against
       8 mV (``cv`` at fast_hot, signoff sim, extracted core; 7.87 mV in
       the CI run of f082675).
     - The ``cv`` deck steps the ADC load's far plate in re-reference to
       measure the hold's capacitance, from which the zero is computed. In
       the old sequence the first step fell 60 ns after the ``high`` strobe
       fell, while the hold still settled by 1.2 mV in 40 ns, which read
       11.02 pF for that end against 10.93 pF on a quiet hold and put the
       zero 2 mV high (typical). Moved to the quiet cycle 6, the step gave
       the true figure, over the limit.
     - The latch's input pair is cut from 16 to 2 um2, which cuts the kick
       of each strobe and the charge it leaves in the integrator: ``cv_zero``
       6.91 mV at fast_hot and 6.32 mV at typical, ``cv_transfer`` 1.22 %
       against 1.34 % FS at fast_hot (signoff sim, extracted core). The
       comparator's threshold moved from -97.54 to -99.54 mV at typical and
       its decision from 8.3 to 6.5 ns (``comparator``, schematic); the
       cause of the threshold's move was not run apart.
