Tetrarange real-number model
============================

1. Design
---------

``model/tetrarange_rnm.sv`` is a real-number SystemVerilog model of the
channel for Icarus Verilog (``iverilog -g2012``). It is driven by the
unchanged sequencer ``rtl/tetrarange_ctrl.sv`` through the channel's own
control signals, and F1, F3, F4 and F5 close on a low control and F2 and F6
on a high one, as in the circuit. A control that is not a defined active
level leaves its switch in the reset state.

The model solves the integrator as six nodes: the double layer behind Rs,
the working electrode ``we``, the electrode plates ``x`` of C2a and ``xb`` of
C2b, the OTA output ``out`` and the ``hold``. Every 25 ns it takes one
backward-Euler step, with
each capacitor as a conductance and a current from its last voltage, and the
switches as their on-resistances or 1 pS. The steps fall midway between the
clock edges. The matrix is factored again only when a switch changes, so
that a range-4 search to its end takes about 4 s.

The OTA sinks gm (we - vref - offset - (vref - out)/A) from ``out``. The
electrode therefore sits I/gm above ``vref`` while the OTA sinks the cell
current (the droop), it steps up by the output-node capacitance's share of
that current when F1 opens and the output starts to slew, and it follows the
output by 1/A during integration. The Randles cell (Rs in series with Cdl,
Rct across Cdl, the faradaic current into the Cdl node) takes its part of
each of these movements through Rs and carries it as a state from one
conversion to the next. In reset F1 closes the loop, which recharges it.

After integration C2 is isolated, and F3 switches ``x`` from ``we`` to
``vref``, so the hold moves by d·C2/(C2 + Chold). Chold is the hold node's
own capacitance with the ADC's 0.5 pF, the comparator and the route. It
rises by about a quarter from 1.15 V to 1.65 V, so the model takes it as
linear between those two fitted levels and flat beyond them, and each step
uses its chord over the step, which keeps the hold's charge exact. F5 joins
``xb`` to ``x`` except in a CV conversion, where it opens for re-reference
and F6 takes ``xb`` to ``vssa``: the hold then moves by a further
vref·C2b/(C2 + Chold), about 0.51 V, the CV zero. Each
opening switch leaves a charge on the nodes that it isolates, and F1 takes
its whole channel charge back from the joined nodes when it closes. At an
output rail (``out_low``, ``out_high``) the output is held there and the
electrode is no longer regulated. The comparator latches on the rising edge
of ``strobe``, 5 ns later, and is high when the hold lies above the tap that
``sel`` selects (``thr``, ``low`` or ``high``, and with ``sel[2]`` high the CV
pair ``cv_low`` and ``cv_high``).

The ports are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - ``f1_n f2 f3_n f4_n f5_n f6``
     - in
     - switch controls from the sequencer
   * - ``sel[2:0] strobe``
     - in
     - comparator tap and strobe
   * - ``decision``
     - out
     - comparator decision, low from time zero
   * - ``cell_current``
     - in (real)
     - faradaic current into the double layer, in A
   * - ``hold out we x xb double_layer``
     - out (real)
     - node voltages, in V

2. Parameters
-------------

Every parameter can be given at run time as a plusarg of its own name
(``+gm=7.5e-4``). Icarus takes the first of two plusargs with the same name,
so an override must come before a parameter file's list. The defaults in the
source are the typical fit of the model bench on the drawn core before C2 was
split, rounded, and ``c2b`` and ``c_hold_high`` follow the core's schematic.

The parameters, the block run that gives each of them, and the values that
the model bench fitted on 2026-12-24 are listed in the following table. The
runs are those of section 3, on the core's schematic, which the sign-off
simulates until the core is drawn again, with the rest of the channel from
its netlists.

.. list-table::
   :header-rows: 1
   :widths: 14 38 16 11 11 11

   * - Parameter
     - Meaning
     - Source
     - typical
     - slow_cold
     - fast_hot
   * - ``gm``
     - OTA transconductance (mS)
     - OTA sweep
     - 0.7505
     - 0.7229
     - 0.7417
   * - ``gain``
     - OTA DC gain A (dB)
     - OTA sweep
     - 75.2
     - 74.9
     - 74.9
   * - ``offset``
     - OTA input offset at ``out`` = ``vref`` (mV)
     - OTA sweep
     - 0.022
     - -0.028
     - 0.068
   * - ``out_low``, ``out_high``
     - output swing (V)
     - OTA sweep
     - 0.30, 2.80
     - 0.25, 2.55
     - 0.35, 3.00
   * - ``c1``, ``c2``
     - C1 and C2 (C2a and C2b) with their wiring (pF)
     - admittances, spare caps
     - 9.987, 9.986
     - 10.980, 10.979
     - 8.994, 8.993
   * - ``c2b``
     - C2b, on ``xb`` (pF)
     - spare caps
     - 3.329
     - 3.660
     - 2.998
   * - ``c_we``
     - ``we`` to ground (pF)
     - admittances
     - 0.535
     - 0.527
     - 0.541
   * - ``c_out``
     - ``out`` to ground (pF)
     - admittances
     - 0.118
     - 0.121
     - 0.116
   * - ``c_hold``, ``c_hold_high``
     - Chold, hold node with ADC, comparator and route, at 1.15 V and at
       1.65 V (pF)
     - admittances
     - 0.634, 0.795
     - 0.635, 0.795
     - 0.635, 0.791
   * - ``c_x``
     - ``x`` and ``xb`` to ground (pF)
     - admittances
     - 0.145
     - 0.132
     - 0.225
   * - ``r_f1``, ``r_f2``, ``r_f34``
     - switch on-resistances, ``r_f34`` also for F5 (ohm)
     - admittances
     - 52, 74, 694
     - 81, 92, 1101
     - 43, 68, 579
   * - ``r_f6``
     - F6's on-resistance (ohm)
     - design value
     - 600
     - 600
     - 600
   * - ``q_f1_we``, ``q_f1_out``
     - F1's charge on opening (fC)
     - switch edges
     - 54.9, 58.2
     - 58.1, 66.5
     - 53.0, 49.9
   * - ``q_f2a``, ``q_f2b``
     - F2's charge on ``x`` and ``hold`` (fC)
     - switch edges
     - -0.47, 1.45
     - 0.66, 1.51
     - -3.87, 0.26
   * - ``q_f3``, ``q_f4``
     - F3's and F4's charge on opening (fC)
     - switch edges
     - 0.34, -0.31
     - 1.55, 0.87
     - -1.15, -1.51
   * - ``tap_thr``, ``tap_low``, ``tap_high``
     - comparator taps less ``vref`` (mV)
     - operating point
     - -100.0, -1200.0, 100.0
     - -100.0, -1200.0, 81.8
     - -100.0, -1200.0, 118.3
   * - ``tap_cv_low``, ``tap_cv_high``
     - CV taps less ``vref`` (mV)
     - operating point
     - -600.0, 600.5
     - -600.0, 600.5
     - -600.0, 600.6
   * - ``rs``, ``cdl``, ``rct``
     - Randles cell
     - ``bench/environment.inc``
     - 1 kohm, 1 nF, 10 Mohm
     - same
     - same

A fitted value outside its physical range (``PHYSICAL`` in
``bench/model_fit.py``) fails the bench, as does a fit that does not
converge or leaves more than half of the switch-edge charge unexplained.

3. Model bench
--------------

The ``model`` command bench (``bench/model.py``) runs at each corner on the
netlist that the sign-off writes there, in this order:

1. ``bench/model_blocks.sp``: the core with its gate lines, nodes and
   ``vref`` on ideal sources and the hold carrying its channel load. The
   OTA's sink current over ``we`` and ``out`` gives gm, A, the offset and the
   swing, fitted over the range-1 swing from ``vref`` - 1 V to ``vref``.
   Admittances at 100 kHz give the node capacitances and the switch
   on-resistances. C2a and C2b are the corner's spare cap_cmim units plus the
   extracted wiring between ``x`` or ``xb`` and ``hold``, and C1 found the
   same way must agree with the measured C1 within 3 %. The hold's own
   capacitance is taken at 1.15 V and at 1.65 V. The comparator's taps, the
   CV pair (``cv_low`` and ``cv_high``) with them, come from its operating
   point.
2. ``bench/model_steps.sp``: the core alone, with its gate lines driven
   through 2 kohm in the phases of ``bench/phases.inc``, and no cell
   current. The change of each node over each switch edge of the second
   conversion is fitted by the model's own response to a unit charge on each
   switch (the model is linear in them).
3. ``bench/model_reference.sp``: the whole channel at 5 uA on range 1 with
   1 nF, five conversions in the phases of ``bench/phases.inc``. Its last
   held value is the transistors' figure, and the last two must agree within
   0.1 mV.
4. ``bench/model_reference_cv.sp``: the whole channel in the phases of a CV
   conversion on range 1, three conversions at +2.45 uA and three at
   -2.45 uA (half of the CV half scale) with 100 pF, so that each sign
   settles within two conversions. The last held value of each sign is the
   transistors' figure, and the last two of each sign must agree within
   0.1 mV.
5. The model with the sequencer in Icarus: ten strapped conversions at the
   reference's current and double layer for ``agreement_mv``, five CV
   conversions of each sign at the CV reference's currents and double layer
   for ``cv_agreement_mv`` (the sign's error of larger magnitude), then the
   searches at 3 uA, 0.4 uA,
   50 nA and 8 nA with ``auto_range`` on and 1 nF, each read two cycles after
   ``search_done`` rises.

The first two runs use the core from the netlist directly, not the
integrator assembly, so a fault in the assembly reaches only the reference
runs.

The two reference runs hold the reset state at the operating point, so their
cell current is applied there and the double layer starts settled in reset,
I·(Rs + 1/gm) from ``vref``. Periodic operation keeps it within 0.1 mV of
that level, so the 1 nF run settles within three conversions, where a current
started at 0.5 us took eight. Their time step is limited to 20 ns. With 2 ns
the held values moved by at most 10 uV and the runs took three times the
time points, most of them the floor of the step limit. With a 10 ns limit a
cycle with a switch edge took 110 to 240 time points, one without 25.

The figures of the ``model`` bench in the CI run of commit 98ce1f3
(``.ci/run`` in a clean clone, 2026-12-24, drawn core extracted) are given in
the following table. The held values are labelled by what made them, and the
run time is the bench's own, with seven other simulations sharing the
machine. The CV taps of section 2 come from the same runs.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - ``range_3u`` (model with logic)
     - 1
     - 1
     - 1
   * - ``range_400n`` (model with logic)
     - 2
     - 2
     - 2
   * - ``range_50n`` (model with logic)
     - 3
     - 3
     - 3
   * - ``range_8n`` (model with logic)
     - 4
     - 4
     - 4
   * - held value, model (V)
     - 1.16298
     - 1.20616
     - 1.11076
   * - held value, transistors (V)
     - 1.16297
     - 1.20625
     - 1.11043
   * - ``agreement_mv``
     - 0.008
     - -0.091
     - 0.326
   * - CV held at +2.45 uA, model and transistors (V)
     - 0.89673, 0.89643
     - 0.91526, 0.91474
     - 0.87411, 0.87402
   * - CV held at -2.45 uA, model and transistors (V)
     - 1.38643, 1.38614
     - 1.36078, 1.36036
     - 1.41732, 1.41735
   * - ``cv_agreement_mv``
     - 0.306
     - 0.520
     - 0.086
   * - CV zero from the fit (V)
     - 1.14257
     - 1.13923
     - 1.14657
   * - switch-edge charge left by the fit
     - 8 %
     - 16 %
     - 14 %
   * - bench run time (s)
     - 148
     - 148
     - 146

The same bench at typical took 604 s before the reference runs started with
the cell settled and a 20 ns step limit (eight conversions each, 2 ns). Its
figures then were ``agreement_mv`` = -0.500 and ``cv_agreement_mv`` = 0.305.
The reference runs took 226 s and 284 s then, and 68 s and 118 s at
f20d598, with 4,800 and 7,400 time points in place of 23,900 and 25,900.

Before the hold's capacitance was taken at 1.65 V as well, the model held
6.25 mV low at -2.45 uA at typical (``cv_agreement_mv`` = -6.25): a CV shift
from 1.9 V down to 1.38 V sees about 0.76 pF at the hold, where the fit at
1.15 V gave 0.634 pF. The block deck run with the hold at 0.9, 1.15, 1.4,
1.65 and 1.9 V gave 0.634, 0.634, 0.715, 0.795 and 0.780 pF.

The share of each part of the model in the agreement at typical was found on
the drawn core before C2 was split (2026-12-23), by running the model again
with that part taken out (model only, same parameters otherwise). The results
are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Model
     - Held value (V)
     - Against the transistors (mV)
   * - as fitted
     - 1.16149
     - -0.70
   * - A infinite
     - 1.16043
     - -1.75
   * - no capacitance of its own on ``out``
     - 1.15884
     - -3.34
   * - no switch charges
     - 1.16192
     - -0.26
   * - double layer of 1 fF
     - 1.15173
     - -10.46

4. Current ramp
---------------

``make ramp`` fits the model at typical through the model bench
(``signoff sim signoff/tetrarange.toml model --corner typical``) and then
runs ``doc/ramp.py`` on the parameters that it wrote. The ranges are
strapped, not searched. On each range the cell current is stepped from a
tenth of full scale to full scale in ten levels, each set as an integration
starts and held for four conversions on ranges 1 and 2 and two on ranges 3
and 4, and the last hold of each level is kept. The double layer is 1 nF.
``doc/model_ramp.png`` is generated by that script and is committed with it.

The run recorded here was made on 2026-12-24 at commit 99aa983 with the
parameters of the typical fit of section 3 (model). The held values at full scale and at a
tenth of it are given in the following table, against the ideal
``vref`` - I·T/(C1 + C2) with the model's C1 + C2.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 20 20

   * - Range
     - Full scale
     - Held at full scale (V)
     - Error at full scale (mV)
     - Error at 10 % (mV)
   * - 1
     - 10 uA
     - 0.67594
     - 21.32
     - 1.95
   * - 2
     - 1.25 uA
     - 0.66491
     - 10.29
     - 0.45
   * - 3
     - 156 nA
     - 0.66286
     - 8.24
     - 0.23
   * - 4
     - 19.5 nA
     - 0.66316
     - 8.54
     - 0.41

The error grows in proportion to the current on every range, so it is a gain
error: 2.1 % FS on range 1 and 0.8 to 1.0 % FS on ranges 2 to 4. On range 1
the double layer gives most of it (section 3). The whole record is written to
``build/ramp/ramp.csv``.

.. image:: model_ramp.png
   :width: 90 %

5. CV scan
----------

``make cv`` fits the model at typical through the model bench, then runs
``doc/cv_scan.py`` on the parameters that it wrote. The script compiles the
model bench and the sequencer with Verilator, because the scan is seconds
long: Icarus took 77 s for 42 ms of it, Verilator 1 s. The model runs in CV
mode on range 4 with a time step of 125 ns, where a step of 25 ns moved a
range-4 hold by 7 uV and took about four times as long. It first converts four
times at no current for the zero, then the source potential E sweeps from
E0 - 0.2 V to E0 + 0.2 V and back at 100 mV/s (8 s, 7,793 conversions). The
cell current is i_lim·(2/(1 + exp(-(E - E0)/25.7 mV)) - 1) with i_lim =
7.5 nA, 78 % of range 4's CV half scale of 9.7 nA, plus Cdl·dE/dt (±0.1 nA
with 1 nF), and the cell's far node stays at ``vref``. The current is read
back from each held value as (zero - held)·(C1 + C2)/T, and each held value
is compared with its ideal, zero - I·T/(C1 + C2), I being the source's mean
current over that integration window.

The run recorded here was made on 2026-12-24 at commit 99aa983 (``make cv``,
3 min 30 s, of which the fit's transistor and model runs took 116 s). Its
figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - zero, held at no current (V)
     - 1.14207
   * - conversions in the scan
     - 7,787
   * - conversions over-ranged
     - 0
   * - peak source current (nA)
     - 7.59
   * - worst held value less its ideal (% of the 1 V span)
     - -0.13

``doc/cv_scan.png`` is generated by that script and is committed with it. The
forward and reverse sweeps lie 0.2 nA apart on the plateaus, the double
layer's current. The whole record is written to ``build/cv/cv_scan.csv``.

.. image:: cv_scan.png
   :width: 70 %

6. Logic testbench
------------------

``tests/rtl/tetrarange_ctrl_tb.sv`` runs the sequencer around the model with
its default parameters. A checker walks the phase table in step with the
sequencer, takes the inputs through two flops of its own as the sequencer
does, and keeps its own copy of the search, so every cycle's switches, taps,
strobes and status are compared whatever the inputs do. The scenarios are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Scenario
     - Checked
   * - reset from time zero and in mid-integration
     - the all-low word, status cleared, release of two cycles after it
   * - strapped ranges 1 to 4, straps changed inside a conversion
     - change taken at the next boundary
   * - searches at 3 uA, 0.4 uA, 50 nA and 8 nA
     - ranges 1, 2, 3 and 4
   * - votes 1010, 1101 and 0111 on range 1 (100 pF)
     - three of four small decisions move the search on
   * - restart after 16 settled conversions
     - a new search from range 1
   * - step from 10 nA to 0.4 uA on range 4, at four phases of the check period
     - flagged within 67 cycles of the low tap, search restarted
   * - searches at -50 nA, -1 uA and -2 uA
     - end on ranges 2, 1 and 1 with ``search_done`` and ``reversed``, never
       climbing past the range above
   * - 20 uA on range 1, then 5 uA from the end of the tripped integration
     - every conversion flagged by the low check in isolate, F1 closed for
       61 cycles (13 plus the 48 of the extension), the next hold within
       3 % FS of the settled one
   * - ``cv_mode`` raised in mid-integration and lowered just ahead of a
       boundary
     - taken at the next boundary and one conversion later, the search off in
       CV mode and restarted on range 1 after it
   * - CV holds at 0, ±2.45 uA and ±4.5 uA on range 1
     - within 15 mV of the zero less I·T/(C1 + C2), none flagged
   * - CV at +20 uA, -20 uA, +8.5 uA and -8.5 uA on range 1
     - every conversion flagged and none shifted, each followed by the
       extension, the hold above ground; -8.5 uA flagged by the cv_high check
       in re-reference cycle 0 in each of its three conversions
   * - always
     - F5 and F6 never closed together, F6 closed only in re-reference, F5
       open only in re-reference and release, F2 and F3 never closed together,
       strobe edges only on their clock edges, no switch, tap or strobe edge
       within a cycle of ``hold_valid`` or inside it, and the status steady
       while ``hold_valid`` is high

Range 1 in CV mode has a check schedule of its own, which the checker
follows cycle by cycle. ``cv_low`` is strobed in integrate cycles 1 and 7 and
``cv_high`` in cycle 3, with ``sel`` on ``cv_high`` in cycles 2 and 3 only.
``cv_high`` is then selected through isolate and re-reference cycle 0 and
strobed there on the finished hold, each tap 1.5 cycles after its selection.
A high decision in re-reference cycle 0 sets ``overrange`` and ``reversed``
on that edge, so F5 closes again from cycle 1, F6 stays open, and release
takes the extension. ``thr`` is selected again from cycle 1. Ranges 2 to 4
keep the schedule above. Range 1 in normal
mode keeps it too, except that the low strobe of its end check falls in
isolate on the finished hold rather than in integrate cycle 7: a trip in
cycle 7 could not end the integration sooner, and at slow_cold the OTA
slews a 20 uA overload past the low tap only in that cycle's second half
(``overload`` at slow_cold, extracted core). A low decision in isolate
sets ``overrange`` one cycle later, and ``thr`` is selected from
re-reference cycle 0, 1.5 cycles before its strobe.

The testbench prints ``failures``, ``reset_unknowns`` and ``cv_failures``.
The second counts unknown outputs after a reset, and the third counts the
failures of the CV scenarios together with every failed F5 or F6 check, which
the row ``cv_sequence`` judges. ``make test-rtl`` fails on any of them, and
the sign-off's ``rtl`` bench (``make rtl-bench``) prints all three and fails
only when the run stops before its summary. The run of 2026-12-24 gave 0, 0
and 0 in about 150 s.
Mutated copies of the sequencer (a shift on an over-ranged conversion,
``sel[2]`` taken from the synchroniser, no end check, an extension of 40
cycles, no reversed end of the search, the reversed flag not kept in the
settled run, and F5 open with F6 closed through release) each gave between
57 and 16,950 failures.

The vote cases switch the current between 0.2 uA and 3 uA from one
conversion to the next. They run with a 100 pF double layer, the smallest
that the specification names, because with 1 nF a 3 uA step leaves enough
charge on the double layer to move the next hold by more than the step
itself. For the same reason a current past the span counts only from the
second conversion after it is applied.

7. Planted faults
-----------------

The faults of this part are listed in the following table with the figures
that they gave on a patched copy.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Patch
     - Row
     - Figure on the patched copy
   * - ``tests/faults/f2_gate_lines_swapped.patch``, F2's gate lines swapped
       in ``circuit/integrator.spice``
     - ``model_agreement``
     - -492 mV (typical), -449 mV (slow_cold), -545 mV (fast_hot) on the
       drawn core (2026-12-23): the transistors hold 1.654 V, the model 1.16 V
   * - ``tests/faults/vote_two_of_four.patch``, move-on vote at two of four
     - ``logic_bench``
     - ``failures`` = 87
   * - ``tests/faults/cv_plate_grounded_through_release.patch``, F6 kept
       closed through release
     - ``cv_sequence``
     - ``cv_failures`` = 245 (``failures`` = 245)

F6 kept closed through release is not visible to ``cv_agreement``. Reconnect
joins C2's plates to ``we`` and ``out`` while F1 is closed, which empties C2
before the next integration, so the charge that release leaves on C2b never
reaches a hold. On the model it moved the CV held values by 0.3 mV, and with
F5 held open through release as well by 2 uV. What remains of the fault is
the path from ``vref`` through F3, F5 and F6 to ``vssa`` in release cycle 1,
which the model, with its ideal ``vref``, cannot show.

8. Limits of the model
----------------------

- The comparator is ideal at its taps. The taps are the divider's node
  voltages, so ``thr`` sits at -100.0 mV, while the transistor comparator
  trips at -97.54 mV (``comparator`` bench).
- The switch charges are fitted with no cell current, so F2b's charge does
  not follow the output level.
- The OTA has no pole of its own. The admittances of a development run of
  the block deck at typical showed its transconductance lagging by about
  4 ns, which the 25 ns step could not resolve in any case.
- The output rail is a hard limit, and the OTA's sink current is not limited
  otherwise.
- The model has no noise and no mismatch.
- The CV taps are the comparator's nodes ``cv_low`` (the divider) and
  ``cv_high`` (the tap amplifier's output) at the operating point, so the
  preamplifier's offset and the 1.5-cycle settling after a tap change are
  left out, as is the shift of 4 to 6 mV that ``cv_high`` gives an isolated
  hold while it is selected.
- F5 and F6 leave no charge: each of their edges falls where ``x`` and ``xb``
  are driven or emptied afterwards. F6's on-resistance is its design value,
  600 ohm, which settles the shift within 2 ns.
