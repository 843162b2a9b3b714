Tetrarange current-input channel datasheet
==========================================

1. Description
--------------

Tetrarange is a chronoamperometric current-input channel for a
continuous glucose-monitor chip on IHP SG13G2. It holds the working electrode
of a three-electrode cell at 1.65 V, integrates the electrode current on
20 pF over one of four windows, and hands a held voltage and a two-bit range
code to the chip's 8-bit ADC. The ranges span 10 uA down to about 20 nA full
scale, each 1 V below the reference. A range-search sequencer in
SystemVerilog picks the range automatically, or the range is set by straps.

The channel contains a folded-cascode OTA with PMOS inputs, transmission-gate
reset, transfer and re-reference switches (F1 to F4) with level-shifting
drivers, the integrating capacitors C1 and C2 (10 pF each, cap_cmim), and a
preamplified latch comparator with three taps on a resistor string from
``vref``. The OTA, the switches and the capacitors form the integrator core,
which is drawn and simulated from its extraction (section 11). Every analog
block uses the kit's sg13_hv 3.3 V devices.

While F1 is open the cell current flows into C1 + C2 and the OTA output ramps
down. To sink that current the OTA needs an input error, so ``we`` sits
I/gm above ``vref`` (17 mV at 10 uA), and the output excursion is short by
that droop. After integration C2 is isolated, and its electrode-side plate is
switched from ``we`` to ``vref``, which moves the hold plate down and adds the
lost step back to the held value. This re-referencing is the channel's
distinguishing technique.

2. Pins
-------

The pins of the channel with its sequencer are given in the following table.
The sequencer's phase and comparator outputs (``f1_n``, ``f2``, ``f3_n``,
``f4_n``, ``f5_n``, ``f6``, ``sel[2:0]``, ``strobe``) and the comparator's ``decision`` run
between the analog channel and the sequencer and are not brought out.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 60

   * - Pin
     - Direction
     - Domain
     - Function
   * - ``vdda``
     - supply
     - 3.3 V
     - Analog supply, 3.0 to 3.6 V
   * - ``vddd``
     - supply
     - 1.2 V
     - Logic supply, 1.08 to 1.32 V. While it is absent the switches are
       held in the reset state.
   * - ``vssa``
     - supply
     -
     - Common ground
   * - ``vref``
     - input
     - analog
     - 1.65 V reference from the chip
   * - ``ibias``
     - input
     - analog
     - 5 uA sunk into the channel from the chip's reference, ±10 %
   * - ``we``
     - input
     - analog
     - Working electrode, held at ``vref`` by the OTA
   * - ``hold``
     - output
     - analog
     - Held value, below ``vref`` by the integrated charge over C1 + C2, or
       offset binary about a zero near ``vref`` - 0.5 V in CV mode. It
       drives the ADC's buffered input (0.5 pF).
   * - ``clk``
     - input
     - 1.2 V
     - 4 MHz sequencer clock
   * - ``rst_n``
     - input
     - 1.2 V
     - Reset, active low. It puts the channel into the reset state and
       restarts the search.
   * - ``auto_range``
     - input
     - 1.2 V
     - Automatic range search when high, strapped range when low
   * - ``cv_mode``
     - input
     - 1.2 V
     - Cyclic-voltammetry mode when high: both signs on the strapped range,
       search off, taken at the next conversion boundary
   * - ``range_strap[1:0]``
     - input
     - 1.2 V
     - Range when ``auto_range`` is low or in CV mode (0 to 3 for ranges 1
       to 4), taken at the next conversion boundary
   * - ``range[1:0]``
     - output
     - 1.2 V
     - Range of the conversion whose hold is valid
   * - ``cv``
     - output
     - 1.2 V
     - The valid hold is offset binary (taken in CV mode)
   * - ``hold_valid``
     - output
     - 1.2 V
     - High while ``hold`` may be sampled by the ADC, for two cycles
       (500 ns) in re-reference. No switch, tap or strobe edge falls inside
       it or within a cycle of either of its edges, and the status outputs
       hold still while it is high.
   * - ``search_done``
     - output
     - 1.2 V
     - High once the search has ended on a range
   * - ``overrange``
     - output
     - 1.2 V
     - An integration tripped an over-range tap (``low`` and ``high``, or
       ``cv_low`` and ``cv_high`` in CV mode) and was cut short, or its end
       check tripped. The next integration waits 48 more cycles of reset.
   * - ``reversed``
     - output
     - 1.2 V
     - The held value lay above the ``high`` tap (current out of ``we``), or
       the search ended on a reversed trip. Never set in CV mode.

3. Operating conditions
-----------------------

Every specification row holds over the conditions in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Sign-off corners
   * - ``vdda``
     - 3.0 to 3.6 V
     - 3.3, 3.0, 3.6 V
   * - ``vddd``
     - 1.08 to 1.32 V
     - 1.2, 1.08, 1.32 V
   * - Temperature
     - 0 to 70 C
     - 27, 0, 70 C
   * - ``ibias``
     - 4.5 to 5.5 uA
     - 5.0, 4.5, 5.5 uA
   * - Process
     - tt, ss, ff with the kit's res, cap and hbt corners
     - typical, slow_cold, fast_hot
   * - Cell (Randles)
     - Rs 1 kohm, Cdl 100 pF to 10 nF, Rct 10 Mohm
     - Cdl 1 nF for accuracy rows
   * - ``hold`` load
     - 0.5 pF
     -

The sign-off corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V,
0 C, wcs) and fast_hot (ff, 3.6 V, 70 C, bcs). The ranges are given in the
following table. A conversion on a range of N integrate cycles lasts N + 13
cycles of the 4 MHz clock.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 22 22

   * - Range
     - Integrate cycles
     - Window (us)
     - Full scale (1 V)
     - Conversion (us)
   * - 1
     - 8
     - 2
     - 10 uA
     - 5.25
   * - 2
     - 64
     - 16
     - 1.25 uA
     - 19.25
   * - 3
     - 512
     - 128
     - 156 nA
     - 131.25
   * - 4
     - 4096
     - 1024
     - 19.5 nA
     - 1027.25

The phases of a conversion are given in the following table. A strobe rises
on the falling clock edge in the cycle named and falls on the next rising
edge, where the sequencer takes the decision. F5 stays closed and F6 open
except in CV mode (section 10). The strobe's fall and a change of tap kick
the isolated hold for a few nanoseconds, by 6.3 to 9.4 mV at the start of
re-reference cycle 3 over the corners (``held`` runs of the CI run of
section 4, extracted core), so the re-reference phase keeps a whole cycle
free of such edges on either side of ``hold_valid``.

.. list-table::
   :header-rows: 1
   :widths: 18 12 24 30 16

   * - Phase
     - Cycles
     - Switches closed
     - Comparator
     - ``hold_valid``
   * - integrate
     - N
     - F2
     - ``low`` and ``high`` every 4, 16 or 64 cycles and in the last four
     - low
   * - isolate
     - 1
     - F1
     - ``low`` on range 1
     - low
   * - re-reference 0
     - 1
     - F1, F3
     - ``cv_high`` on range 1 in CV mode
     - low
   * - re-reference 1 and 2
     - 2
     - F1, F3
     - ``thr``, then ``high`` (not in CV mode)
     - low
   * - re-reference 3
     - 1
     - F1, F3
     - none
     - low
   * - re-reference 4 and 5
     - 2
     - F1, F3
     - none
     - high
   * - re-reference 6
     - 1
     - F1, F3
     - none
     - low
   * - release
     - 2, or 50 after an over-range
     - F1, F3, F4
     - none
     - low
   * - reconnect
     - 3
     - F1, then F2 from its second cycle
     - none
     - low

4. Specification rows
---------------------

Every row of the sign-off configuration ``signoff/tetrarange.toml`` is given
in the table below, the specification's locked rows first and the project's
own rows after them. The worst figure over the corners that a row names is
shown with its margin to the nearer limit, the corner where it lies, and
whether the row's runs held the integrator core as drawn and extracted
("extracted core") or hold no core ("schematic", the comparator bench). The
switch drivers, the vddd detector and the comparator are simulated from
their netlists in every bench. A model row would be labelled "model".

The table was generated by ``make datasheet-table`` from the folder
``build/signoff/tetrarange`` of the CI run on commit 98ce1f3 (``.ci/run`` in a
clean clone, 2026-12-24), which ended SIGNOFF PASS. Rows are held to their
own corners (``power`` and ``ranges_typical`` at typical only), and
``we_offset`` and ``comparator_offset`` to 30 fixed-seed samples at typical.
The model's rows are labelled "model" and the logic's testbench and flow
"logic". The rows and their figures are given in the following table.

.. results:begin

.. list-table::
   :header-rows: 1
   :widths: 22 15 12 12 15 12 12

   * - Row
     - Limit
     - Figure
     - Margin
     - Worst at
     - Netlist
     - Run
   * - ``ranges_typical``
     - at most 3 % FS
     - 1.585 % FS
     - 1.415
     - typical
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``transfer``
     - at most 3 % FS
     - 2.027 % FS
     - 0.9729
     - fast_hot
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``held_error_10u``
     - -8 to 8 mV
     - 1.201 mV
     - 6.799
     - slow_cold
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``inl_range1``
     - at most 0.5 % FS
     - 0.1435 % FS
     - 0.3565
     - fast_hot
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``we_offset``
     - at most 6 mV
     - 2.098 mV
     - 3.902
     - typical, 3sigma of 30 samples
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``comparator_offset``
     - at most 10 mV
     - 3.919 mV
     - 6.081
     - typical, 3sigma of 30 samples
     - schematic
     - ``build/signoff/tetrarange``
   * - ``ota_pm_10n``
     - at least 55 deg
     - 136.4 deg
     - 81.38
     - slow_cold
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``loop_stability``
     - at least 45 deg
     - 92.35 deg
     - 47.35
     - slow_cold
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``search_3u``
     - exactly 1
     - 1
     - met
     - typical
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``search_400n``
     - exactly 2
     - 2
     - met
     - typical
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``model_search_3u``
     - exactly 1
     - 1
     - met
     - typical
     - model
     - ``build/signoff/tetrarange``
   * - ``model_search_400n``
     - exactly 2
     - 2
     - met
     - typical
     - model
     - ``build/signoff/tetrarange``
   * - ``model_search_50n``
     - exactly 3
     - 3
     - met
     - typical
     - model
     - ``build/signoff/tetrarange``
   * - ``model_search_8n``
     - exactly 4
     - 4
     - met
     - typical
     - model
     - ``build/signoff/tetrarange``
   * - ``model_agreement``
     - -4 to 4 mV
     - 0.3259 mV
     - 3.674
     - fast_hot
     - model
     - ``build/signoff/tetrarange``
   * - ``power``
     - at most 600 uW
     - 462.9 uW
     - 137.1
     - typical
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``noise_range4`` (stretch)
     - at most 50 pA
     - 47.43 pA
     - 2.568
     - fast_hot
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``logic_bench``
     - at most 0
     - 0
     - met
     - typical
     - logic
     - ``build/signoff/tetrarange``
   * - ``logic_reset``
     - at most 0
     - 0
     - met
     - typical
     - logic
     - ``build/signoff/tetrarange``
   * - ``flow_violations``
     - at most 0
     - 0
     - met
     - typical
     - logic
     - ``build/signoff/tetrarange``
   * - ``flow_setup_slack``
     - at least 0 ns
     - 2.183 ns
     - 2.183
     - typical
     - logic
     - ``build/signoff/tetrarange``
   * - ``flow_hold_slack``
     - at least 0 ns
     - 0.0986 ns
     - 0.0986
     - typical
     - logic
     - ``build/signoff/tetrarange``
   * - ``comparator_threshold``
     - -110 to -90 mV
     - -100.5 mV
     - 9.463
     - fast_hot
     - schematic
     - ``build/signoff/tetrarange``
   * - ``comparator_threshold_crossing``
     - -110 to -90 mV
     - -100.5 mV
     - 9.463
     - fast_hot vdd=3.0
     - schematic
     - ``build/signoff/tetrarange``
   * - ``comparator_low_tap``
     - -1250 to -1150 mV
     - -1191 mV
     - 40.74
     - fast_hot
     - schematic
     - ``build/signoff/tetrarange``
   * - ``comparator_high_tap``
     - 50 to 150 mV
     - 89.25 mV
     - 39.25
     - slow_cold
     - schematic
     - ``build/signoff/tetrarange``
   * - ``comparator_cv_low_tap``
     - -650 to -556 mV
     - -589.3 mV
     - 33.33
     - slow_cold
     - schematic
     - ``build/signoff/tetrarange``
   * - ``comparator_cv_high_tap``
     - 556 to 650 mV
     - 596.8 mV
     - 40.75
     - fast_hot
     - schematic
     - ``build/signoff/tetrarange``
   * - ``comparator_decision``
     - at most 120 ns
     - 8.068 ns
     - 111.9
     - slow_cold
     - schematic
     - ``build/signoff/tetrarange``
   * - ``comparator_cv_decision``
     - at most 120 ns
     - 7.947 ns
     - 112.1
     - slow_cold
     - schematic
     - ``build/signoff/tetrarange``
   * - ``tap_amplifier_pm``
     - at least 45 deg
     - 75.18 deg
     - 30.18
     - fast_hot
     - schematic
     - ``build/signoff/tetrarange``
   * - ``loop_operating_point``
     - at most 50 mV
     - 0.001088 mV
     - 50
     - slow_cold
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``overrange_step_we``
     - at most 50 mV
     - 2.397 mV
     - 47.6
     - fast_hot
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``overrange_step_flag``
     - at least 1
     - 1
     - met
     - typical
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``overrange_step_range``
     - exactly 2
     - 2
     - met
     - typical
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``reversed_we``
     - at most 50 mV
     - 2.517 mV
     - 47.48
     - slow_cold
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``reversed_range``
     - at most 2
     - 2
     - met
     - fast_hot
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``reversed15_we``
     - at most 50 mV
     - 3.682 mV
     - 46.32
     - slow_cold
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``reversed15_flag``
     - at least 1
     - 1
     - met
     - typical
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``reversed15_range``
     - at most 1
     - 1
     - met
     - typical
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``ota_cv_reach``
     - at least 0.65 V
     - 0.7517 V
     - 0.1017
     - slow_cold
     - schematic
     - ``build/signoff/tetrarange``
   * - ``held_valid_window``
     - -8 to 8 mV
     - 1.201 mV
     - 6.799
     - slow_cold
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``cv_zero``
     - -8 to 8 mV
     - 6.912 mV
     - 1.088
     - fast_hot
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``cv_transfer``
     - at most 3 % FS
     - 1.223 % FS
     - 1.777
     - fast_hot
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``cv_inl``
     - at most 0.5 % FS
     - 0.1707 % FS
     - 0.3293
     - fast_hot
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``cv_inl_span``
     - at least 0.9
     - 0.917
     - 0.01704
     - fast_hot
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``cv_scan``
     - at most 3 % FS
     - 0.4652 % FS
     - 2.535
     - typical
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``cv_mode_change``
     - at most 3 % FS
     - 1.676 % FS
     - 1.324
     - fast_hot
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``cv_mode_change_dl``
     - at most 50 mV
     - 5.94 mV
     - 44.06
     - fast_hot
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``cv_overrange``
     - at most 50 mV
     - 30.63 mV
     - 19.37
     - slow_cold
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``cv_overrange_flag``
     - at most 0
     - 0
     - met
     - typical
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``cv_overrange_hold``
     - at least 0 V
     - 0.2937 V
     - 0.2937
     - fast_hot
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``overrange_range1``
     - at most 0
     - 0
     - met
     - typical
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``overrange_range1_recovery``
     - at most 3 % FS
     - 1.732 % FS
     - 1.268
     - fast_hot
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``reversed_small``
     - at least 2
     - 2
     - met
     - typical
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``cv_agreement``
     - -4 to 4 mV
     - 0.5196 mV
     - 3.48
     - slow_cold
     - model
     - ``build/signoff/tetrarange``
   * - ``cv_sequence``
     - at most 0
     - 0
     - met
     - typical
     - logic
     - ``build/signoff/tetrarange``
   * - ``startup_f1_closed``
     - at most 100 mV
     - 0.0339 mV
     - 99.97
     - slow_cold
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``startup_latch``
     - at most 0
     - 0
     - met
     - typical
     - extracted core
     - ``build/signoff/tetrarange``
   * - ``startup_first_conversion``
     - at most 3 % FS
     - 2.172 % FS
     - 0.8284
     - fast_hot
     - extracted core
     - ``build/signoff/tetrarange``

.. results:end

5. Held value
-------------

The held value at 10 uA on range 1 with the 1 nF cell is given in the
following table for each sign-off corner. The ``held`` bench runs the whole
channel with the sequencer in d_cosim, its outputs through sg13g2_buf_2
cells with 50 fF, and judges the fourth conversion after reset. The table
gives the error 5 ns before ``hold_valid`` falls (row ``held_error_10u``),
the error of largest magnitude at any instant while ``hold_valid`` is high
(row ``held_valid_window``), the error without re-referencing (the hold just
before F3 closes), and the charge that the double layer took over the
integration window. The ideal is ``vref`` less the charge through C1 and C2
over their capacitance, read from the two capacitors' own voltages in the
same run, so it follows each corner's capacitors. The table is generated by
``make datasheet-table`` from the ``held`` runs of the CI run of section 4
(extracted core). Re-referencing brings the error from 4.7 mV at typical and
11.8 mV at slow_cold to within 1.2 mV, and inside ``hold_valid`` the hold
stays within 0.01 mV of its value at the end.

.. held:begin

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Error at the end of hold_valid (mV)
     - Worst error inside hold_valid (mV)
     - Error, not re-referenced (mV)
     - Double-layer charge (pC)
   * - typical
     - 0.52
     - 0.52
     - 4.71
     - 0.454
   * - slow_cold
     - 1.20
     - 1.20
     - 11.84
     - 0.434
   * - fast_hot
     - -0.64
     - -0.64
     - -4.35
     - 0.495

.. held:end

The held-value error over the range-1 currents of the INL row, 0.5 to 10 uA,
was taken from the ``held_sweep`` run of ``make datasheet-held`` (signoff
sim, extracted core, commit 8ff7a8c, 2026-12-23). Its deck holds the switch
phases and currents of the ``inl`` deck, without the sequencer and with the
comparator idle, three conversions at each current, and judges the last
conversion at each current against the same ideal as the ``held`` bench. The
figures are given in the following table and plotted below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - 0.5 uA
     - 1 uA
     - 2 uA
     - 4 uA
     - 6 uA
     - 8 uA
     - 10 uA
   * - typical
     - -0.47
     - -0.43
     - -0.39
     - -0.39
     - -0.44
     - -0.52
     - -0.52
   * - slow_cold
     - -0.14
     - -0.12
     - -0.09
     - -0.05
     - -0.02
     - -0.04
     - 0.14
   * - fast_hot
     - -0.83
     - -0.83
     - -0.86
     - -1.02
     - -1.17
     - -1.31
     - -1.45

The error is given in mV. At 10 uA the sweep read within 0.02 mV of the
``held`` bench as it then was, with the same phases, although the double
layer arrives there from 8 uA rather than from rest. The sweep ran before
the latch's input pair was cut and re-reference grew to seven cycles, and
was not run again.

.. figure:: datasheet_held_error.png

   Held-value error against cell current on range 1 with 1 nF at the three
   sign-off corners, extracted core (``held_sweep`` run in
   build/datasheet/held_sweep).

6. Transfer error
-----------------

The transfer error is the held value less ``vref`` - I·T/C, with C the
corner's integrating capacitance (the capacitor pair measured in the same run
plus the drawn wiring in parallel with it), in % of the 1 V full scale. The
sign-off rows of section 4 judge the third conversion on ranges 1 and 2
(``transfer``) and the second on each range (``ranges_typical``). In periodic
operation the double layer lends charge in every conversion and takes time
to settle, so the runs below hold range 1 at 5 uA (half scale) until the
cell has settled and judge the last conversion. They come from
``make datasheet-transfer`` (signoff sim, typical, extracted core, commit
858c095). The change of the error over the last eight conversions shows
that each run had settled.

.. list-table::
   :header-rows: 1
   :widths: 28 14 18 20 20

   * - Cell
     - Run length (us)
     - Transfer error (% FS)
     - Change over the last 8 conversions (% FS)
     - Double layer's share (% FS)
   * - 100 pF
     - 60
     - 0.122
     - 0.000
     - 0.207
   * - 1 nF
     - 60
     - 1.004
     - -0.006
     - 1.092
   * - 10 nF
     - 320
     - 1.180
     - 0.000
     - 1.268
   * - cell current alone, no double layer
     - 60
     - -0.049
     - 0.000
     -

The double layer's share is its charge over the integration window, read
from the cell's own voltage in the run. The loss does not grow tenfold with
Cdl, because a large double layer holds the electrode and the loss is then
set by the OTA's input error between the phases. Against the transfer rows'
limit of 3 % FS the settled channel keeps 1.8 % FS of margin at 10 nF. More
OTA gain and a smaller slewing step (more gm, less capacitance on ``out``)
would reduce the double layer's share.

At 1 nF the error is split into its parts in the following table. The run
with the cell current alone, which has no double layer, gives the channel's
own error. The double layer's share is then split by the electrode's motion
in the 1 nF run: its ``we`` - ``vref`` over the last conversion drives the
cell's linear network (Rs, Cdl, Rct) in periodic steady state in three parts
that add up to the whole. The step is ``we``'s jump as F1 opens and the OTA
starts to slew the capacitance on ``out``. The DC-gain part is ``we``'s
further rise over the integration while ``out`` falls. The reset part is
``we``'s excursion from F2b's opening to the next F1 opening, which holds
F1's charge sharing as it closes. The replay of the whole drive agrees with
the cell's own charge in the run within 0.012 % FS.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - Part at 1 nF
     - % FS
     - From
   * - Slewing step as F1 opens (``we`` steps 0.21 mV)
     - 0.820
     - replay of the ``transfer_1n`` run
   * - OTA's finite DC gain (``we`` rises 0.09 mV over the integration)
     - 0.298
     - replay of the ``transfer_1n`` run
   * - F1's charge sharing as it closes, and the reset phases
     - -0.038
     - replay of the ``transfer_1n`` run
   * - Sum of the three parts
     - 1.080
     - replay of the ``transfer_1n`` run
   * - Double layer's share, from the cell's own voltage
     - 1.092
     - ``transfer_1n`` run
   * - Channel's own error (transfer error less the double layer's share)
     - -0.087
     - ``transfer_1n`` run
   * - Channel's own error with the cell current alone
     - -0.049
     - ``transfer_source`` run
   * - Transfer error at 1 nF
     - 1.004
     - ``transfer_1n`` run

.. figure:: datasheet_transfer_error.png

   Transfer error of every conversion on range 1 at 5 uA with each double
   layer and with the cell current alone, and the parts at 1 nF, typical,
   extracted core (``transfer_*`` runs in build/datasheet/transfer).

The transfer rows judge each corner against that corner's own integrating
capacitance, so they leave out the spread of the capacitance itself. The
channel has no trim, and its gain, the held volts per unit of charge, is
1/C. The capacitance measured in the ``transfer`` runs of the CI run of
section 4 (extracted core: the capacitor pair plus the drawn wiring in
parallel with it) and the gain that follows are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Integrating capacitance (pF)
     - Gain (mV/pC)
     - Against typical (%)
   * - typical
     - 20.09
     - 49.77
     - 0.0
   * - slow_cold (wcs capacitors)
     - 22.08
     - 45.29
     - -9.0
   * - fast_hot (bcs capacitors)
     - 18.11
     - 55.23
     - +11.0

The gain of a part therefore lies within about -9 % and +11 % of the
typical figure, ten times the transfer rows' limit of 3 % FS. The chip must
calibrate it, once a part, for instance from a known charge or reference
current converted on each range it uses. The ranges share C1 and C2, so one
factor serves all four, and the windows' ratio of 8 comes from the clock.
The CV zero (section 10) is a ratio of capacitances: from the same run's
``cv`` decks it lies 507.5 mV below ``vref`` at typical, 510.8 mV at
slow_cold and 503.4 mV at fast_hot, and the held value at zero current sits
within the ``cv_zero`` row's 8 mV of it. A chip that needs the zero to
better than about 1.5 % of the CV half scale reads it at zero current.

7. Loop stability
-----------------

The loop is the OTA driving C1 + C2 into the cell while it integrates, and
driving the cell through F1 while it is reset. Its crossover lies near
gm/(2π·Cdl), so the 100 pF cell is the fastest case. The loop gain is found
by injection at the OTA's input in the ``loop`` bench, whose integrate phase
takes its operating point from a bench-only 10 Mohm across C1 + C2 with
``out`` set to 1.6, 1.15 and 0.6 V, and Rct left out. The curves below come
from the ``loop`` run of ``make datasheet-loop`` (signoff sim, typical,
extracted core) with Rs = 1 kohm. The phase margin rows are in section 4.

.. figure:: datasheet_loop_gain.png

   Loop gain and phase with 100 pF, 1 nF and 10 nF double layers, both
   phases, typical, extracted core (``loop`` run in build/datasheet/loop).

The margins with Rs = 1 kohm at typical, with the integrate phase at ``out``
= 1.15 V, are given in the following table. The worst case of the bench is
100 pF with Rs = 100 ohm in the integrate phase (92.5 degrees at typical,
1.1 MHz), which the row ``loop_stability`` judges at every corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Cdl
     - Integrate, margin (deg)
     - Integrate, crossover (Hz)
     - Reset, margin (deg)
     - Reset, crossover (Hz)
   * - 100 pF
     - 132.1
     - 1.59 M
     - 135.3
     - 1.78 M
   * - 1 nF
     - 135.9
     - 164 k
     - 138.5
     - 182 k
   * - 10 nF
     - 138.8
     - 16.3 k
     - 138.8
     - 18.2 k

8. Power
--------

The power at typical is split by supply branch in the ``power_blocks`` run
of ``make datasheet-power`` (signoff sim, typical, extracted core, commit
c71a515). The run uses a copy of the channel's assemblies, written by
``datasheet/metered.py`` at run time, in which each block draws from its own
supply port through a zero-volt source. The phases, the window (four
range-1 conversions after two) and the cell with no current are those of the
``power`` bench, whose total the run reproduces. The bias input is the 5 uA
of ``ibias`` with its 10 Mohm source, fed from ``vdda``, and the logic's own
supply is not counted. The figures are given in the following table with
the budget of the channel plan, which counts the bias input mirror (40 uW)
with the OTA. The total equals the ``power`` row's figure, 454.8 uW.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Block
     - ``vdda`` (uW)
     - ``vddd`` (uW)
     - Budget (uW)
   * - Integrator core (OTA with its bias, switches)
     - 389.6
     -
     - 420
   * - Comparator with its taps and level shifters
     - 41.2
     - 0.03
     - 60
   * - Switch drivers with their level shifters (F1, F2, F3, F4)
     - 5.8
     - 0.02
     - 40
   * - vddd detector
     - 0.8
     - 0.00
     -
   * - Bias input (``ibias`` and its source)
     - 17.3
     -
     -
   * - Margin
     -
     -
     - 80
   * - Total (454.8 uW)
     - 454.7
     - 0.05
     - 600

.. figure:: datasheet_power.png

   Power by block at typical, extracted core (``power_blocks`` run in
   build/datasheet/power).

9. Range search
---------------

After reset the search starts on range 1, gives each range four conversions,
and moves to the next longer range when at least three of the four held
values lie above the threshold (``vref`` - 100 mV). It stops on range 4 in
any case. The sign-off rows ``search_3u`` and ``search_400n`` run the 3 uA
and 0.4 uA searches on transistors with the logic at every corner (section
4). The 50 nA and 8 nA searches take 0.76 ms and 1.65 ms of simulated time
and run outside CI in ``make search-long``, at typical, with the results in
the following table (extracted core, commit 99aa983, 2026-12-24). The
document Tetrarange long searches gives their cost in time points.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Current
     - Range reached
     - Expected
     - ``search_done`` (us)
     - Run time (s)
   * - 50 nA
     - 3
     - 3
     - 753.6
     - 522
   * - 8 nA
     - 4
     - 4
     - 1649.6
     - 837

With the real-number model the same four currents are rows of the sign-off
(``model_search_3u`` to ``model_search_8n``), met at every corner with the
model fitted at that corner (section 4).

10. Cyclic-voltammetry mode
---------------------------

With ``cv_mode`` high the channel reads both signs of the cell current on a
strapped range. The input is synchronised and taken at a conversion
boundary, as the straps are, and the search is off. C2 is split into C2a
(eight of its twelve units, plate ``x``) and C2b (four units, plate
``xb``). In re-reference F5 separates ``xb`` from ``x`` and F6 takes it to
``vssa``, while F3 takes ``x`` to ``vref`` as in a normal conversion. The
hold therefore moves down by ``vref``·C2b/(C2 + Chold), about 0.5 V, and
reads offset binary about that zero. In release F6 opens first and F5 then
joins ``xb`` to ``x`` on ``vref``, so that C2b starts the next integration
empty. The ``cv`` status output marks each hold taken in CV mode.

The zero is ratiometric to ``vref``. It moves with Chold, which is about
0.9 pF beside C2 (the ADC's 0.5 pF, the comparator's input, the switches and
wiring) and is not linear, so the ADC's ±10 % moves the zero by about 2 mV
(computed from the hold's capacitance that the ``cv`` runs of section 4
measure). The CV half scale is the smaller side of the 1 V span about the
zero, and the CV rows are given against it. A held value V reads a current
of (zero - V)·C/T, positive below the zero, with C the integrating
capacitance of section 6 and T the range's window. The zero, the half scale
and the current that it stands for on each range are given in the following
table, computed from the capacitances and zeros that the ``cv`` and
``transfer`` runs of section 4 measured (extracted core, untrimmed).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 12 12 12 12

   * - Corner
     - Zero below ``vref`` (mV)
     - Half scale (mV)
     - Range 1 (uA)
     - Range 2 (nA)
     - Range 3 (nA)
     - Range 4 (nA)
   * - typical
     - 505.5
     - 494.5
     - 4.97
     - 621
     - 77.6
     - 9.7
   * - slow_cold
     - 509.1
     - 490.9
     - 5.42
     - 677
     - 84.7
     - 10.6
   * - fast_hot
     - 501.8
     - 498.2
     - 4.51
     - 564
     - 70.5
     - 8.8

Over-range in CV mode is checked against the taps ``cv_low`` and ``cv_high``,
0.6 V either side of ``vref``: beyond the span's extreme of 0.556 V with bcs
capacitors and within the OTA's reach at slow_cold (row ``ota_cv_reach``).
``cv_low`` is a tap of the string (``vref``·21/33). ``cv_high``
(``vref``·45/33) comes from a two-stage amplifier with a Miller capacitor
(row ``tap_amplifier_pm``), and is decided by an NMOS input pair of its own,
because the PMOS preamplifier has no headroom above about 1.85 V at
``vdda`` = 3.0 V. An over-ranged CV conversion is flagged, gets the reset
extension, and is not shifted, so its hold stays above ``vssa``.

Over-range is checked in both modes on every range. In normal mode the
``low`` and ``high`` taps are checked during integration and once more at
its end; on range 1 the last ``low`` strobe falls in isolate, on the
finished hold. In CV mode range 1 checks ``cv_low`` in integrate cycles 1 and
7 and ``cv_high`` in cycle 3 and on the finished hold in re-reference
cycle 0. A trip ends the integration and sets ``overrange`` ahead of
``hold_valid``, and the next integration waits an extension of the reset of
48 cycles (12 us), about five times (Rs + 1/gm)·Cdl with 1 nF and 1 kohm, so
that the double layer settles with F1 closed. The rows ``overrange_range1``
and ``overrange_range1_recovery`` (a lasting 20 uA on range 1, then 5 uA)
and ``cv_overrange``, ``cv_overrange_flag`` and ``cv_overrange_hold`` (steps
to ±8.5 and ±12.5 uA in CV mode) are in the table below.

A change of ``cv_mode`` takes effect at the next conversion boundary, and the
first conversion after it is already in the new format. The ``cv`` deck
raises ``cv_mode`` during a normal conversion at zero current and lowers it
during a CV conversion at +2.45 uA; the first conversion after each change
is judged against its own ideal (row ``cv_mode_change``) and the double
layer over the change (row ``cv_mode_change_dl``).

The CV rows at each corner of the CI run of section 4 are given in the
following table (``make datasheet-table``; the netlist column as in
section 4).

.. cv:begin

.. list-table::
   :header-rows: 1
   :widths: 22 16 11 11 11 11 18

   * - Row
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Margin
     - Netlist
   * - ``cv_zero``
     - -8 to 8 mV
     - 6.317
     - 5.786
     - 6.912
     - 1.088
     - extracted core
   * - ``cv_transfer``
     - at most 3 % FS
     - 1.092
     - 0.9988
     - 1.223
     - 1.777
     - extracted core
   * - ``cv_inl``
     - at most 0.5 % FS
     - 0.1622
     - 0.1391
     - 0.1707
     - 0.3293
     - extracted core
   * - ``cv_inl_span``
     - at least 0.9
     - 0.9267
     - 0.9349
     - 0.917
     - 0.01704
     - extracted core
   * - ``cv_scan``
     - at most 3 % FS
     - 0.4652
     - 0.4257
     - 0.458
     - 2.535
     - extracted core
   * - ``cv_mode_change``
     - at most 3 % FS
     - 1.399
     - 1.19
     - 1.676
     - 1.324
     - extracted core
   * - ``cv_mode_change_dl``
     - at most 50 mV
     - 5.79
     - 5.832
     - 5.94
     - 44.06
     - extracted core
   * - ``cv_overrange``
     - at most 50 mV
     - 29.51
     - 30.63
     - 29.77
     - 19.37
     - extracted core
   * - ``cv_overrange_flag``
     - at most 0
     - 0
     - 0
     - 0
     - met
     - extracted core
   * - ``cv_overrange_hold``
     - at least 0 V
     - 0.4298
     - 0.5461
     - 0.2937
     - 0.2937
     - extracted core
   * - ``cv_agreement``
     - -4 to 4 mV
     - 0.3064
     - 0.5196
     - 0.08633
     - 3.48
     - model
   * - ``cv_sequence``
     - at most 0
     - 0
     - not run
     - not run
     - met
     - logic
   * - ``ota_cv_reach``
     - at least 0.65 V
     - 0.9867
     - 0.7517
     - 1.19
     - 0.1017
     - schematic
   * - ``comparator_cv_low_tap``
     - -650 to -556 mV
     - -594.3
     - -589.3
     - -594.3
     - 33.33
     - schematic
   * - ``comparator_cv_high_tap``
     - 556 to 650 mV
     - 596.8
     - 596.8
     - 596.8
     - 40.75
     - schematic
   * - ``comparator_cv_decision``
     - at most 120 ns
     - 6.426
     - 7.947
     - 5.704
     - 112.1
     - schematic
   * - ``tap_amplifier_pm``
     - at least 45 deg
     - 75.72
     - 77.24
     - 75.18
     - 30.18
     - schematic
   * - ``overrange_range1``
     - at most 0
     - 0
     - 0
     - 0
     - met
     - extracted core
   * - ``overrange_range1_recovery``
     - at most 3 % FS
     - 1.411
     - 1.162
     - 1.732
     - 1.268
     - extracted core
   * - ``reversed_small``
     - at least 2
     - 2
     - 2
     - 2
     - met
     - extracted core

.. cv:end

The transistor scan compresses a voltammogram into 190 us, so the double
layer's own potential, which follows I·(Rs + 1/gm), moves a million times
faster than at 100 mV/s and takes Cdl·(Rs + 1/gm)·dI/dt from each window,
up to 70 mV at the steepest conversion with 1 nF. That charge never reaches
the channel. The scan rows therefore judge each held value against the
charge that the electrode passed through Rs, and the error against the
source's charge is printed beside them. A full scan at 100 mV/s with
Cdl·dE/dt runs on the model (``make cv``), as the document Tetrarange
real-number model describes (section 5).

.. figure:: cv_scan.png

   Current read back from the held values of the model's scan at 100 mV/s on
   range 4 against the cell potential, beside the source's current (model,
   ``make cv`` at commit 6d6132d, 2026-12-24, fitted at typical).

11. Layout
----------

The integrator core (OTA, F1 to F6, C1, C2a and C2b with their wiring) is
drawn by ``layout/integrator_core.tcl`` from the kit's device generators and
extracted for capacitance only. The input pair is common-centroid with
dummies, the folding sinks are interdigitated, each pair and switch has its
own guard ring, and the capacitors' 24 units lie in rows C1 C2 C2 C1. In
each C2 row the two middle units are C2b and the outer four C2a, so that
C1, C2a and C2b share one centroid.
The switch drivers, the vddd detector and the comparator are not drawn yet
and are simulated from their netlists with estimated wire loads.

In the CI run of section 4 (commit 98ce1f3) the core had zero DRC errors,
matched in LVS, and measured 66,969 um², against 54,808 um² before C2 was
split and F5 and F6 were added. Its own row on its extraction alone,
``core_f2_step`` (the step of F2b's opening on ``hold``), read -2.54 mV at
typical, -1.40 mV at slow_cold and -5.32 mV at fast_hot against -8.3 to
4.7 mV (extracted, same run).

.. figure:: layout_integrator_core.png

   The drawn integrator core (``layout/plot_layout.py``), with the array of
   C1 and C2 on the left and the OTA and switches on the right.

12. Changes from the published design
-------------------------------------

The channel revisits the automatic-gain-control circuit of the MSc thesis "An
Automatic-Gain-Control (AGC) Circuit for Electrochemical Sensors" (C. Bournas,
Imperial College London, 2017), designed in a 0.35 um CMOS process. The
principle is kept: a folded-cascode integrator holds the electrode at
1.65 V, a second capacitor re-references the held value to remove the droop,
and a digital block lengthens the integration until the held value is large
enough. The changes and their reasons are listed in the following table,
each against the section of the thesis that describes the original.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Subject (thesis section)
     - Published design
     - Tetrarange, and why
   * - Process (Abstract)
     - 0.35 um standard CMOS
     - IHP SG13G2 with sg13_hv 3.3 V devices, so that the channel runs from
       the 3.3 V analog supply of the glucose-monitor chip beside 1.2 V
       logic.
   * - Amplifier (3.4, 4.1, Table 4.1)
     - One-stage folded cascode chosen over a two-stage amplifier for
       stability with large loads. 80.2 dB of gain, 67 degrees of phase
       margin with 10 nF, 3.12 mW.
     - The same one-stage folded cascode, with PMOS inputs and about
       110 uA, so that the whole channel stays under 600 uW. About 70 dB of
       gain. The gain and the slewing step are now the main source of the
       transfer error (section 6), and more gain is the first step beyond
       the specification.
   * - Re-referencing (3.5, 4.3, 4.4)
     - C2 is isolated and its left plate switched to 1.65 V in five phases:
       integration, separation, correction and hold, correction settling,
       reconnection.
     - The same principle, with a release phase added in which F4 returns
       ``hold`` to ``vref`` and F3 empties C2. Reconnecting C2 then draws
       only droop-sized charge from the electrode. Without it, the hold
       node's swing is pulled back through ``we`` at every reconnection, and
       the double layer lends that charge (design-review finding 1).
   * - Correction after layout (6.5, 6.6)
     - The post-layout correction fell short: 61 mV added against an 86 mV
       droop at 100 uA, attributed to parasitic capacitance.
     - The OTA, F1 to F4, C1, C2 and their wiring are drawn as one core
       and every channel bench simulates its extraction. The held-value row
       is judged on that extraction at every corner, so wiring between
       ``out`` and ``hold`` (10.1 fF drawn) counts against the row. The
       correction is reported with re-referencing in and out (section 5).
   * - Switches (4.2)
     - Complementary switches sized for equal NMOS and PMOS conductance.
     - Transmission gates with level-shifting drivers from 1.2 V logic,
       break-before-make on F1's closing edge, half-size dummies on F2b's
       hold side, and F3 and F4 in a cell of their own so that their
       injection misses the comparator's strobe.
   * - Ranges (6.1, Table 6.1)
     - Four modes from 100 uA down to 86 pA at integration frequencies of
       83 kHz, 23 kHz, 815 Hz and 24 Hz.
     - Four ranges from 10 uA to 19.5 nA full scale with windows of 2, 16,
       128 and 1024 us, a factor of 8 apart, each spanning 1 V below
       ``vref`` for the ADC.
   * - Range decision (5.2, 5.4)
     - A comparator threshold at 1.68 V. Ten decisions a frequency, a change
       when more than six ask for it, ten readout conversions, then a
       restart.
     - A threshold 100 mV below ``vref``. Four conversions a range and a
       move when at least three of the four are small, as the specification
       asks, which keeps the search down to about 626 us before range 4.
       Sixteen conversions on the chosen range, then a restart.
   * - Over-range and reversed current (no counterpart)
     - None.
     - Two more comparator taps, ``low`` (``vref`` - 1.2 V) and ``high``
       (``vref`` + 100 mV), checked during integration and at its end on
       every range, with a fixed extension of the reset after a trip. A
       current step would otherwise saturate the output and leave the
       electrode unregulated on a long range, and reversed current would
       drive the search to range 4. In CV mode the taps ``cv_low`` and
       ``cv_high`` take their place (section 10).
   * - Digital block (5.6)
     - VHDL, simulated apart from the analog part.
     - SystemVerilog, cosimulated with the transistors through d_cosim in
       the channel benches that run the logic, and run around the
       real-number model in its own testbench.
   * - Mismatch (6.3)
     - Monte Carlo found the NMOS pair of the amplifier near triode in about
       a third of the samples.
     - Offsets are rows of their own over 30 fixed-seed samples (3 sigma of
       the electrode offset at most 6 mV, of the comparator at most 10 mV),
       with the devices sized from the kit's matching constants.

13. Not met
-----------

Every row of the specification and of the project is met in the CI run of
section 4. The items below stay open in the sign-off's pending list, with the
reasons recorded there.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Reason
   * - ``ci_time``
     - The whole CI run took 40.8 minutes in a clean clone on this machine
       (commit 98ce1f3), over the 30 minutes that the project keeps it to.
       The simulations alone add up to 252 minutes on eight cores, about 80
       of them in the voltammetry, overload, CV tap and OTA reach benches of
       section 10. In the scan about half the time points lay within 30 ns
       after a comparator strobe rose (CI run of f082675).
   * - ``flow_lvs``
     - A limit of the tool: the flow's ``make lvs`` on the ihp-sg13g2
       platform exits 0 but only writes that LVS is not supported, so the
       routed sequencer has no LVS against its netlist. The flow's routing
       DRC and antenna checks stand in.
   * - ``f1_break_before_make``
     - Not built: F1's break-before-make gap judged in the assembly with
       F2's gate load, planned with every block drawn.
   * - ``transfer_settled``
     - Not built: the settled transfer error from 100 pF to 10 nF and at the
       lower input resistance, planned with the settled accuracy.
   * - ``blocks_drawn``
     - Not built: the comparator, the level shifter, the three switch
       drivers and the vddd detector drawn and extracted, each with a sign-off
       of its own. They are simulated from their netlists with estimated wire
       loads.
   * - ``comparator_layout_fault``
     - Not built: a second planted layout fault, in the comparator, for its
       LVS to catch once it is drawn.
   * - ``adc``
     - Not built: the ADC behind the hold, planned after the settled
       accuracy.
