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
   * - integrator, lowest output
     - ``inl``
     - slow_hot_low
   * - ``ota`` alone
     - ``ota_gm``
     - slow_hot_low, fast_cold_high

3. Runs
-------

``make crossings`` ran on 2026-12-23 from 08:33 to 08:37 UTC on commit
304733a, in 4 minutes 16 seconds with two runs at once. Every figure in
sections 4 and 5 comes from this run and is schematic, because no block is
drawn yet. The target runs the commands below, each into its own folder
under ``build/crossings``. ``--samples 0`` leaves out the comparator's 30
mismatch samples, so ``comparator_offset`` was not run at the crossings.

::

   signoff sim signoff/tetrarange.toml loop held comparator --corner slow_cold --at vdd=3.6 --samples 0 -j 2
   signoff sim signoff/tetrarange.toml loop held comparator --corner fast_hot --at vdd=3.0 --samples 0 -j 2
   signoff sim crossings/crossings.toml held inl --corner slow_hot_low -j 2
   signoff sim crossings/crossings.toml ota_gm --corner slow_hot_low,fast_cold_high

The target exits with status 1 when any run fails, after running the rest. In
this run the comparator stopped at fast_hot at 3.0 V (section 6), so it
exited with status 1.

The run times of the benches are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - Bench
     - slow_cold at 3.6 V (min)
     - fast_hot at 3.0 V (min)
     - slow_hot_low (min)
   * - ``loop``
     - 0.43
     - 0.47
     -
   * - ``held``
     - 0.80
     - 0.70
     - 0.78
   * - ``comparator``
     - 0.62
     - 0.30, stopped
     -
   * - ``inl``
     -
     -
     - 2.35

4. Results at the crossings
---------------------------

The rows' figures are given in the following table. Every row that ran is
met. The three comparator rows at fast_hot at 3.0 V were not measured,
because the run stopped.

.. list-table::
   :header-rows: 1
   :widths: 24 18 16 16 14 12

   * - Row
     - Limit
     - slow_cold at 3.6 V
     - fast_hot at 3.0 V
     - slow_hot_low
     - Status
   * - ``held_error_10u``
     - -8 to 8 mV
     - -1.007
     - -1.038
     - -0.239
     - met
   * - ``inl_range1``
     - at most 0.5 % FS
     -
     -
     - 0.200
     - met
   * - ``ota_pm_10n``
     - at least 55 deg
     - 137.7
     - 135.7
     -
     - met
   * - ``loop_stability``
     - at least 45 deg
     - 93.2
     - 93.1
     -
     - met
   * - ``loop_operating_point``
     - at most 50 mV
     - 0.000
     - 0.004
     -
     - met
   * - ``comparator_threshold``
     - -110 to -90 mV
     - -96.54
     - stopped
     -
     - not measured at fast_hot
   * - ``comparator_low_tap``
     - -1250 to -1150 mV
     - -1190.8
     - stopped
     -
     - not measured at fast_hot
   * - ``comparator_high_tap``
     - 50 to 150 mV
     - 129.2
     - stopped
     -
     - not measured at fast_hot

The held runs also give the figures below. The droop is the mean of
``we`` - ``vref`` over the last 0.5 us of the judged conversion's integrate
phase, and the lowest output is ``out`` just before F2b opens, both read from
the run's ``held.txt`` by a one-off script that is not part of the project.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - slow_cold at 3.6 V
     - fast_hot at 3.0 V
     - slow_hot_low
   * - ``error_noreref_mv``
     - -23.50
     - -26.32
     - -12.89
   * - ``dl_charge_pc``
     - 0.532
     - 0.682
     - 0.846
   * - held value (V)
     - 0.7607
     - 0.5689
     - 0.5797
   * - droop at 10 uA (mV)
     - 14.17
     - 14.50
     - 17.55
   * - lowest ``out`` (V)
     - 0.780
     - 0.591
     - 0.603

5. OTA transconductance
-----------------------

``bench/ota_gm.sp`` holds the OTA alone with ``inp`` on ``vref``, as in the
integrator, forces ``out`` with a source and sweeps ``inn`` from -40 to
+40 mV. gm is the slope of the sunk current where it passes zero, which is
the integrate phase's operating point. ``droop_10u`` is the input difference
at which the OTA sinks the 10 uA full scale of range 1, and ``gm_10u`` is the
slope there. The bias current is the corner's exactly. A second pass keeps
the benches' 10 Mohm across the bias source, which adds
(vdda - v(ibias))/10 Mohm and gives the OTA 4.72 uA at slow_hot_low and
5.78 uA at fast_cold_high. Those figures carry the suffix ``_bench``.

The figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - slow_hot_low, out 1.15 V
     - slow_hot_low, out 0.65 V
     - fast_cold_high, out 1.15 V
     - fast_cold_high, out 0.65 V
   * - gm (mS)
     - 0.566
     - 0.566
     - 0.859
     - 0.859
   * - gm_10u (mS)
     - 0.553
     - 0.552
     - 0.846
     - 0.845
   * - droop_10u (mV)
     - 17.92
     - 18.13
     - 11.93
     - 12.06
   * - gm_bench (mS)
     - 0.588
     - 0.588
     - 0.892
     - 0.892

At out = 0.5 V gm is 0.565 mS at slow_hot_low, so the output stage does not
compress above the plan's 0.5 V swing. The review of the first landing gave
0.556 mS at 1.15 V and 0.84 mS at fast_cold_high, which agree with gm_10u
here within 1 %. The
0.54 mS at 0.65 V was not reproduced, and its method is not known. The plan's
floor of 0.6 mS is missed by 6 %, and the ceiling of 1 mS is met with 14 %
to spare. gm follows the bias current over the thermal voltage, because the
input pair runs near weak inversion, so gm at fast_cold_high is 1.52 times gm
at slow_hot_low for any sizing, while the plan's window is 1.67 wide.

6. Stops and misses
-------------------

The comparator bench stopped at fast_hot at 3.0 V with a time step too small
at 7.875 us, the start of the strobe's rising edge in cycle 32, with the input
4.5 mV above the trip point. The stop repeats in a hand run of the same deck.
The node named, ``vref``, is only the first free node in ngspice's list, as in
the earlier mismatch stops. Hand runs of that deck on 2026-12-23, schematic,
each with one change, gave the results below. Each changed run that ended gave
threshold -98.54 mV, low tap -1190.75 mV and high tap 89.26 mV, all within
their rows.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Change to the deck
     - Result
   * - none
     - stop at 7.875 us
   * - largest step 10 ns in place of 20 ns
     - stop at 6.883 us, during the regeneration after the decision nearest
       the trip point
   * - input 0.1 mV higher
     - ends
   * - ``rshunt=1e12``
     - ends
   * - 1 Tohm to ``vssa`` on any one group of comparator nodes (output
       latch, StrongARM, taps, preamplifier and strobe buffer)
     - ends
   * - 10 pF on the output of the bench's OTA follower, with 20 ns or 10 ns
       steps
     - ends

The stop is a Newton failure at a strobe edge that any small change of the
matrix or the step sequence moves away, and no fault of the circuit was
found. A likely contributor is the bench's OTA follower, which biases the
comparator. It drives only its own gate and drains, and in an ac run at this
corner its loop gain is still about 20 dB at 6 GHz, so each strobe's kick
through the taps meets a loop far faster than the channel's. Loading the
follower with 10 pF, as C1 loads the OTA in the channel, is the fix that
resembles the channel, and it ended the run with both step limits.
It is a change to the comparator bench and was not made here. The same stop
stands in the open list for mismatch samples at fast_hot.

The OTA's gm misses the plan's 0.6 mS at slow_hot_low (0.566 mS), which the
specification does not bind. The held and INL rows at that crossing are met
with margin (section 4). The choice between resizing and a change of the
plan's figure is set out in the following section.

The benches' bias source (``bench/environment.inc``) is a current source with
10 Mohm across it, returned to ``vdda``. Every bench therefore biases the
channel about 5 % above the corner's current: 4.72 uA at 3.0 V and 4.5 uA,
5.25 uA at typical, and 5.78 uA at 3.6 V and 5.5 uA. The held and INL figures
above carry that bias. With 4.5 uA exactly the droop at 10 uA is 0.7 mV
larger.

7. Resizing the OTA or changing the plan
----------------------------------------

7.1 Resizing
~~~~~~~~~~~~

gm rises with the pair's current. Scratch copies of the OTA, not committed,
were run on 2026-12-23 through ``signoff sim`` on a scratch configuration
with the same corners, the rest of the circuits unchanged, schematic. The tail took 30 or 32 copies of
its reference in place of 28 (w = 60 um or 64 um), and each folding sink took
11.5 or 12 diode widths in place of 11 (w = 46 um or 48 um), so that each
cascode keeps its 20 uA. Junction areas were scaled with the widths. The figures are given in the following table. The
supply current is that of the OTA and its bias input as a follower on
``vref``, from the benches' bias source.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tail 28 (now)
     - tail 30
     - tail 32
   * - gm, slow_hot_low, out 0.65 V (mS)
     - 0.566
     - 0.598
     - 0.630
   * - gm, fast_cold_high, out 1.15 V (mS)
     - 0.859
     - 0.905
     - 0.950
   * - gm_bench, fast_cold_high, out 1.15 V (mS)
     - 0.892
     - 0.940
     - 0.987
   * - gm, typical, out 1.15 V (mS)
     - 0.716
     - 0.756
     - 0.795
   * - supply current at typical (uA)
     - 122.6
     - 127.8
     - 132.9

The tail of 32 was also run in the loop bench at fast_cold_high and in the
held and INL benches at slow_hot_low, as given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - tail 28 (now)
     - tail 32
   * - ``pm_worst_deg``, fast_cold_high
     - 93.9
     - 94.3
   * - ``pm_10n_deg``, fast_cold_high
     - 151.2
     - 161.9
   * - ``error_mv``, slow_hot_low
     - -0.24
     - -0.63
   * - ``inl_pct_fs``, slow_hot_low
     - 0.200
     - 0.156
   * - droop at 10 uA, slow_hot_low (mV)
     - 17.55
     - 15.83
   * - lowest ``out``, slow_hot_low (V)
     - 0.603
     - 0.596

The smallest resize that meets 0.6 mS is a tail of 31 copies with sinks of
47 um, about 0.614 mS at slow_hot_low and 0.93 mS at fast_cold_high by
interpolation (not run). It costs about 7.5 uA, or 25 uW at typical against
the 145 uW left under the power row. The swing and the phase margin barely
move. It leaves about 7 % below the ceiling at fast_cold_high with the
corner's current, and about 4 % with the benches' bias source. A tail of 32
leaves 5 % and 1.3 %, which is too little. The folding sinks' extra current
raises their saturation voltage by about 3 %, and the noise estimate, whose
largest part is the sinks' flicker noise, was not rerun.

7.2 Changing the plan's figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 0.6 mS floor stands in the plan for the droop that re-referencing must
take back and for the compression at the lowest output. At slow_hot_low with
the present OTA the facts are these:

- The held-value error is -0.24 mV against 8 mV, and the INL is 0.20 % FS
  against 0.5 % FS.
- The droop at 10 uA is 17.55 mV in the channel (18.1 mV with 4.5 uA
  exactly, from ``ota_gm``), against 16.7 mV at 0.6 mS.
- The re-reference residue d·Chold/(C2 + Chold), with C2 = 9.0 pF at bcs
  and Chold about 0.75 pF, is 1.35 mV (1.40 mV with 4.5 uA exactly) against
  its 1.5 mV budget. It reaches 1.5 mV at a droop of 19.5 mV, which is gm at
  10 uA of 0.51 mS.
- gm is flat from out = 1.15 V to 0.5 V (0.566 to 0.565 mS), so the 1 mV
  budgeted for compression is not used.
- The refill time constant Cdl·(Rs + 1/gm) with 1 nF is 2.77 us against
  2.67 us at 0.6 mS. The transfer rows, which carry that loss, were not run
  at this crossing.

The figure that the residue needs is therefore a droop of at most 19.5 mV at
10 uA, at slow_hot_low with 4.5 uA exactly (18.1 mV now). Stated as gm at the
operating point it is about 0.53 mS (0.566 mS now), and a floor of 0.55 mS
would leave about 5 % of the residue budget. Before the plan's figure is
changed, the transfer bench should be run at slow_hot_low.
