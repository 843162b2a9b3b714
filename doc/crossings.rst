Tetrarange crossing runs
========================

1. Crossing corners
-------------------

The locked corners move process, supply and temperature together. The rows
must also hold where the specification's ranges cross them, so each block's
shortest bench is run once, outside CI, at the crossings below. Slow devices
meet the highest supply cold, fast devices meet the lowest supply hot, and
slow devices meet the smallest capacitance hot, which gives the lowest output
and the least OTA gm. The fourth corner gives the most gm, against the
ceiling that gm·Rs < 1 sets with Rs = 1 kohm.

The corners are given in the following table. vddd and ibias follow the
process corner, as in the locked corners. No reason to part them was found:
at ss, 0 C and 3.6 V the 1.08 V logic level drives the level shifters'
pull-downs against the strongest 3.6 V pull-ups, which is the hard case for
them already.

.. list-table::
   :header-rows: 1
   :widths: 18 8 7 8 8 8 20 23

   * - Corner
     - Process
     - Temp (C)
     - vdda (V)
     - vddd (V)
     - ibias (uA)
     - res, cap, hbt
     - Given by
   * - slow_cold at 3.6 V
     - ss
     - 0
     - 3.6
     - 1.08
     - 4.5
     - wcs, wcs, wcs
     - ``--at vdd=3.6`` on slow_cold
   * - fast_hot at 3.0 V
     - ff
     - 70
     - 3.0
     - 1.32
     - 5.5
     - bcs, bcs, bcs
     - ``--at vdd=3.0`` on fast_hot
   * - slow_hot_low
     - ss
     - 70
     - 3.0
     - 1.08
     - 4.5
     - wcs, bcs, wcs
     - ``crossings/crossings.toml``
   * - fast_cold_high
     - ff
     - 0
     - 3.6
     - 1.32
     - 5.5
     - bcs, bcs, bcs
     - ``crossings/crossings.toml``

``signoff sim`` accepted ``--at vdd=`` on the locked corners, and the run
headers read "ss, 3.6 V, 0 C, res wcs, cap wcs, hbt wcs" and "ff, 3 V, 70 C,
res bcs, cap bcs, hbt bcs", with vddd and ibias from the corner. ``--at`` sets
only vdd, temp and parameters, so it cannot put ss devices on bcs
capacitors. Those two corners stand in ``crossings/crossings.toml``, a
configuration of kind models that includes nothing, which
``signoff validate`` accepted. It lies outside ``signoff/``, so CI does not
run it. Its held and INL rows repeat the specification's limits, and its gm
rows carry the channel plan's figures as stretch rows. ``--corner`` replaces
every row's own corners, so each gm row is printed at both of its corners and
its worst lies at the corner that it is meant for.

2. Blocks and benches
---------------------

Each block is covered by the shortest bench that exercises it, as listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Blocks
     - Bench
     - Crossings
   * - ``ota``, ``integrator_core``
     - ``loop``
     - slow_cold at 3.6 V, fast_hot at 3.0 V
   * - ``switch_reset``, ``switch_transfer``, ``switch_reref``,
       ``driver_reset``, ``driver_transfer``, ``driver_reref``,
       ``vddd_detect``, ``level_shifter``, ``caps``
     - ``held``
     - slow_cold at 3.6 V, fast_hot at 3.0 V, slow_hot_low
   * - ``comparator``
     - ``comparator``
     - slow_cold at 3.6 V, fast_hot at 3.0 V
   * - ``vddd_detect``, ``level_shifter``, drivers at power-up
     - ``startup``
     - slow_cold at 3.6 V, fast_hot at 3.0 V
   * - whole channel with its logic, lowest output
     - ``transfer``
     - slow_hot_low
   * - integrator, lowest output
     - ``inl``
     - slow_hot_low
   * - ``ota`` alone
     - ``ota_gm``
     - slow_hot_low, fast_cold_high

3. Runs
-------

``make crossings`` ran on 2026-12-23 from 10:03 to 10:41 UTC on commit
042cf24, with two runs at once and other runs sharing the cores. The
integrator core is the drawn one, simulated from its capacitance-only
extraction; the drivers, the detector and the comparator are schematic. The
target runs the commands below, each into its own folder under
``build/crossings``. ``--samples 0`` leaves out the comparator's mismatch
samples. The target exits with status 1 when any run fails, after running
the rest, and it did so here (section 6).

::

   signoff sim signoff/tetrarange.toml loop held comparator startup --corner slow_cold --at vdd=3.6 --samples 0 -j 2
   signoff sim signoff/tetrarange.toml loop held comparator startup --corner fast_hot --at vdd=3.0 --samples 0 -j 2
   signoff sim crossings/crossings.toml held inl transfer --corner slow_hot_low -j 2
   signoff sim crossings/crossings.toml ota_gm --corner slow_hot_low,fast_cold_high

4. Results at the crossings
---------------------------

The rows' figures from that run are given in the following table. Every row
that ran to its end is met.

.. list-table::
   :header-rows: 1
   :widths: 26 18 16 16 14

   * - Row
     - Limit
     - slow_cold at 3.6 V
     - fast_hot at 3.0 V
     - slow_hot_low
   * - ``held_error_10u``
     - -8 to 8 mV
     - -0.448
     - -0.275
     - 0.469
   * - ``inl_range1``
     - at most 0.5 % FS
     -
     -
     - 0.196
   * - ``transfer``
     - at most 3 % FS
     -
     -
     - 2.06
   * - ``ota_pm_10n``
     - at least 55 deg
     - 137.9
     - 136.4
     -
   * - ``loop_stability``
     - at least 45 deg
     - 92.5
     - 92.4
     -
   * - ``loop_operating_point``
     - at most 50 mV
     - 0.0005
     - 0.0036
     -
   * - ``comparator_threshold``
     - -110 to -90 mV
     - -97.54
     - stopped
     -
   * - ``comparator_low_tap``
     - -1250 to -1150 mV
     - -1190.8
     - stopped
     -
   * - ``comparator_high_tap``
     - 50 to 150 mV
     - 129.3
     - stopped
     -
   * - ``startup_f1_closed``, ``startup_latch``,
       ``startup_first_conversion``
     - as in the channel
     - stopped
     - timed out
     -

Once the ``held`` bench ran the sequencer and judged the hold over the whole
of ``hold_valid``, it was run again at the four crossings on 2026-12-24, with
the circuit, bench and logic files of commit 99aa983 (``signoff sim``,
extracted core, schematic comparator and drivers), by the ``held`` commands
of ``make crossings``. The figures are given in the following table, in mV.
Inside the window the hold stays within 0.04 mV of its value at the end.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Crossing
     - ``held_error_10u``
     - ``held_valid_window``
     - Not re-referenced
   * - slow_cold at 3.6 V
     - 0.906
     - 0.906
     - 0.44
   * - fast_hot at 3.0 V
     - 0.402
     - 0.402
     - 9.10
   * - slow_hot_low
     - 1.703
     - 1.703
     - 14.46
   * - fast_cold_high
     - -0.507
     - -0.511
     - -7.25

The comparator bench ran at slow_cold at 3.6 V in the same run, nominal
only: threshold -99.54 mV, ``low`` -1190.8 mV, ``high`` 129.3 mV, decision
8.2 ns (schematic).

5. OTA transconductance
-----------------------

``bench/ota_gm.sp`` holds the OTA alone with ``inp`` on ``vref`` and ``out``
on a source, and sweeps ``inn`` by 40 mV either way. The figures below are
with the corner's bias current exactly, schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner
     - gm at ``out`` 1.15 V (mS)
     - gm at ``out`` 0.65 V (mS)
     - droop at 10 uA, ``out`` 0.65 V (mV)
   * - slow_hot_low (ss, 70 C, 3.0 V, 4.5 uA)
     - 0.573
     - 0.573
     - 17.8
   * - fast_cold_high (ff, 0 C, 3.6 V, 5.5 uA)
     - 0.869
     - 0.869
     - 11.8

gm at the slow crossing stays under the channel plan's 0.6 mS. The plan's
figure is changed to 0.55 mS rather than the OTA resized. The floor protects
the re-reference residue of at most 1.5 mV, which the droop at 10 uA sets,
and the residue reaches 1.5 mV only at a droop of about 19.5 mV (near
0.51 mS while sinking 10 uA). At the slow crossing the held error, INL and
transfer rows keep wide margins (section 4). A tail of 31 copies would meet
0.6 mS for about 25 uW, but gm at ff, 0 C, 3.6 V would then come within 7 %
of the 1 mS that gm·Rs below 1 allows with Rs = 1 kohm.

6. Stops
--------

The comparator bench at ff, 70 C, 3.0 V stopped with a time step too small
at the strobe's edge at 15.125 us, with Newton failing at ``vref``, and the
start-up run stopped at ss, 0 C, 3.6 V with a time step too small at 20 us,
the end of the vdda ramp, and at ff, 70 C, 3.0 V had not finished after
30 minutes. Each small change to the matrix moved these stops.

The comparator's stops were the solver trap recorded in the document
Tetrarange design failures: a step off the strobe's breakpoint or across a
regeneration throws the first Newton iterate far away, and ngspice retries
from it. With time points every 0.5 ns for 12 ns after each rising strobe in
the comparator bench and in the cosimulated decks, and with the estimated
wire loads of the comparator, its level shifters and the drivers, the
start-up crossings were run again (``signoff sim``, schematic comparator and
drivers, drawn core, commit 4efe1c0, 2026-12-24). The results are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Row
     - ss, 0 C, 3.6 V
     - ff, 70 C, 3.0 V
   * - ``comparator_threshold_crossing`` (-110 to -90 mV)
     - not run again
     - -97.54, in the test of the time points recorded in the document
       Tetrarange design failures (26 runs at fast_hot, none stopped)
   * - ``startup_f1_closed`` (at most 100 mV)
     - 0.056
     - 0.026
   * - ``startup_latch`` (at most 0)
     - 0
     - 0
   * - ``startup_first_conversion`` (at most 3 % FS)
     - 1.10
     - 1.70

Each start-up run took 22 s. The cause that had stopped the start-up run was
not isolated, because both changes came together.

7. Cosimulated runs with mismatch
---------------------------------

A time step across a decision of the comparator once stopped a long
cosimulated search at fast_hot. ``make mismatch`` runs the ``search`` and
``overrange`` benches at fast_hot with eight fixed mismatch samples each and
the nominal run, from ``crossings/mismatch.toml``, with every sample held to
the channel's rows. It was run on 2026-12-24 on commit 41186eb (decks with a
time point every 0.5 ns for 13 ns after each strobe, drawn core, schematic
comparator and drivers), four runs at a time beside other work. None of the
18 runs stopped, and every row was met. The figures are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - nominal
     - eight samples
   * - ``search.range_3u``, ``range_400n``
     - 1, 2
     - 1, 2 in every sample
   * - ``overrange.step_range``, ``step_overrange``
     - 2, 1
     - 2, 1 in every sample
   * - ``overrange.step_we_peak_mv`` (at most 50)
     - 2.40
     - 1.43 to 3.16
   * - ``overrange.reversed_we_peak_mv`` (at most 50)
     - 2.34
     - 1.53 to 3.32
   * - ``overrange.reversed15_we_peak_mv`` (at most 50)
     - 3.49
     - 2.66 to 4.46
   * - ``overrange.reversed15_range_max`` (at most 1)
     - 1
     - 1 in every sample

Each ``search`` run took 172 to 205 s (36,000 time points) and each
``overrange`` run 607 to 632 s (132,000 time points). The whole target took
31 minutes.

After the latch's input pair was cut from 16 to 2 um² and re-reference grew
to seven cycles (commit 99aa983), the ``search`` bench alone was run again in
the same way on 2026-12-24, nominal and eight samples at fast_hot. None of
the nine runs stopped, and every one ended the 3 uA search on range 1 and the
0.4 uA search on range 2. The ``overrange`` bench was not run again with
mismatch.
