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
source are the typical fit of the model bench, rounded.

The parameters, the block run that gives each of them, and the values that
the model bench fitted are listed in the following table. The runs are those
of section 3, on the drawn core's capacitance-only extraction with the rest
of the channel from its netlists.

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
     - 0.7230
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
     - C1 and C2 with their drawn wiring (pF)
     - admittances, spare pair
     - 10.070, 10.016
     - 11.064, 11.011
     - 9.076, 9.023
   * - ``c_we``
     - ``we`` to ground (pF)
     - admittances
     - 0.573
     - 0.572
     - 0.573
   * - ``c_out``
     - ``out`` to ground (pF)
     - admittances
     - 0.258
     - 0.262
     - 0.254
   * - ``c_hold``
     - Chold, hold node with ADC, comparator and route (pF)
     - admittances
     - 0.754
     - 0.760
     - 0.750
   * - ``c_x``
     - ``x`` to ground (pF)
     - admittances
     - 0.361
     - 0.315
     - 0.345
   * - ``r_f1``, ``r_f2``, ``r_f34``
     - switch on-resistances (ohm)
     - admittances
     - 52, 74, 694
     - 81, 92, 1101
     - 43, 68, 579
   * - ``q_f1_we``, ``q_f1_out``
     - F1's charge on opening (fC)
     - switch edges
     - 16.9, 14.3
     - 24.4, 26.4
     - 9.6, 1.6
   * - ``q_f2a``, ``q_f2b``
     - F2's charge on ``x`` and ``hold`` (fC)
     - switch edges
     - -1.48, -1.47
     - -0.49, -1.11
     - -3.24, -2.66
   * - ``q_f3``, ``q_f4``
     - F3's and F4's charge on opening (fC)
     - switch edges
     - -1.52, -1.12
     - 0.12, -0.06
     - -3.22, -2.27
   * - ``tap_thr``, ``tap_low``, ``tap_high``
     - comparator taps less ``vref`` (mV)
     - operating point
     - -100.0, -1200.0, 100.0
     - -100.0, -1200.0, 81.8
     - -100.0, -1200.0, 118.3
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
   on-resistances. C2 is the corner's cap_cmim pair plus the extracted wiring
   between ``x`` and ``hold``, and C1 found the same way must agree with the
   measured C1 within 3 %. The comparator's taps come from its operating
   point.
2. ``bench/model_steps.sp``: the core alone, with its gate lines driven
   through 2 kohm in the phases of ``bench/phases.inc``, and no cell
   current. The change of each node over each switch edge of the second
   conversion is fitted by the model's own response to a unit charge on each
   switch (the model is linear in them).
3. ``bench/model_reference.sp``: the whole channel at 5 uA on range 1 with
   1 nF, eight conversions in the phases of ``bench/phases.inc``. Its last
   held value is the transistors' figure, and the last two must agree within
   0.1 mV.
4. The model with the sequencer in Icarus: ten strapped conversions at the
   reference's current and double layer for ``agreement_mv``, then the
   searches at 3 uA, 0.4 uA, 50 nA and 8 nA with ``auto_range`` on and 1 nF,
   each read two cycles after ``search_done`` rises.

The first two runs use the core from the netlist directly, not the
integrator assembly, so a fault in the assembly reaches only the reference
run.

The figures of ``signoff sim signoff/tetrarange.toml model --corner CORNER``
on 2026-12-23 (typical) and 2026-12-24 (slow_cold, fast_hot) are given in the
following table. The held values are labelled by what made them, and the run
time is the bench's own, with other runs sharing the machine.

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
     - 1.16149
     - 1.20479
     - 1.10899
   * - held value, extracted core (V)
     - 1.16218
     - 1.20557
     - 1.10943
   * - ``agreement_mv``
     - -0.698
     - -0.777
     - -0.441
   * - switch-edge charge left by the fit
     - 7 %
     - 15 %
     - 13 %
   * - bench run time (s)
     - 101
     - 111
     - 110

The share of each part of the model in the agreement at typical was found by
running the model again with that part taken out (model only, same
parameters otherwise). The results are given in the following table.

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

The run recorded here was made on 2026-12-24 with the parameters of the
typical fit of section 3 (model). The held values at full scale and at a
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
     - 0.67363
     - 19.32
     - 1.74
   * - 2
     - 1.25 uA
     - 0.66406
     - 9.75
     - 0.43
   * - 3
     - 156 nA
     - 0.66235
     - 8.04
     - 0.27
   * - 4
     - 19.5 nA
     - 0.66263
     - 8.32
     - 0.39

The error grows in proportion to the current on every range, so it is a gain
error: 1.9 % FS on range 1 and 0.8 to 1.0 % FS on ranges 2 to 4. On range 1
the double layer gives most of it (section 3). The whole record is written to
``build/ramp/ramp.csv``.

.. image:: model_ramp.png
   :width: 90 %

5. Logic testbench
------------------

``tests/rtl/tetrarange_ctrl_tb.sv`` runs the sequencer around the model with
its default parameters and keeps its checks: the phase table, the search
outcomes at 3 uA, 0.4 uA, 50 nA and 8 nA, the vote count, the cadence of the
over-range checks, a current step on range 4, reversed current, the reset
word and the restart after 16 conversions. It prints ``failures`` and
``reset_unknowns``, the second counting unknown outputs after a reset.
``make test-rtl`` fails on either, and the sign-off's ``rtl`` bench
(``make rtl-bench``) prints both and fails only when the run stops before its
summary. The run of 2026-12-24 gave 0 and 0 in 35 s.

The vote cases switch the current between 0.2 uA and 3 uA from one
conversion to the next. They run with a 100 pF double layer, the smallest
that the specification names, because with 1 nF a 3 uA step leaves enough
charge on the double layer to move the next hold by more than the step
itself.

6. Planted faults
-----------------

The two faults of this part are listed in the following table with the
figures of ``signoff sim`` on a patched copy (2026-12-23 and 2026-12-24).

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Patch
     - Row
     - Figure on the patched copy
   * - ``tests/faults/f2_gate_lines_swapped.patch``, F2's gate lines swapped
       in ``circuit/integrator.spice``
     - ``model_agreement``
     - -492 mV (typical), -449 mV (slow_cold), -545 mV (fast_hot): the
       transistors hold 1.654 V, the model 1.16 V
   * - ``tests/faults/vote_two_of_four.patch``, move-on vote at two of four
     - ``logic_bench``
     - ``failures`` = 43

7. Limits of the model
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
