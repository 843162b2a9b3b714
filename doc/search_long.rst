Tetrarange long searches
========================

1. Runs
-------

The specification asks for the 50 nA and 8 nA range searches on transistors
with the logic at typical. They take 0.76 ms and 1.65 ms of simulated time,
too long for CI, so ``make search-long`` runs them outside it, from
``datasheet/datasheet.toml``, a configuration that lies outside ``signoff/``.
The decks ``bench/search_50n.sp`` and ``bench/search_8n.sp`` hold the whole
channel as the ``search`` deck does: the integrator core from its
capacitance-only extraction, the drivers, the vddd detector and the
comparator from their netlists, and the sequencer in Icarus through d_cosim
with ``auto_range`` high. Each starts from the reset state, and the cell
current (1 nF double layer) starts at 0.5 us, before reset ends at 1 us.

The search spends four conversions on each of ranges 1 to 3, which end near
626 us. At 50 nA the held value on range 3 lies 320 mV below ``vref``, so the
search stays there, and ``search_done`` rises as the fifth range-3
integration ends. At 8 nA it lies 51 mV below, above the 100 mV threshold, so
the search moves on to range 4, where it stops without a vote, and
``search_done`` rises as the first range-4 integration ends. The range is
read two cycles after ``search_done`` rises.

2. Cost before the run
----------------------

``bench/search_cost.sp`` converts once on each of ranges 1, 2 and 3 with the
straps and then runs 66 us into a range-4 integration (224.5 us at 8 nA).
Its post step counts the accepted time points in each integrate phase and
between the phases. It ran first, at typical, on commit 99aa983, and took
125.3 s for 23,958 accepted points (5.2 ms a point) with other runs on the
machine. The counts are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Phase
     - Points a microsecond
     - Points a conversion
   * - range 1 integration (check every 1 us)
     - 570
     - 1,140
   * - range 2 integration (check every 4 us)
     - 223
     - 3,570
   * - range 3 integration (check every 16 us)
     - 75
     - 9,540
   * - range 4 integration (check every 16 us)
     - 79
     - 81,300
   * - isolate to reconnect, each conversion
     -
     - 1,320 to 1,510

From these counts the 50 nA search needs about 84,500 points and the 8 nA
search about 145,000, at about 5 ms a point, or about 7 and 12 minutes.

3. Results
----------

``make search-long`` ran on 2026-12-24 from 23:03:03 to 23:19:12 UTC on
commit 99aa983, at typical, with the two searches on two cores at once and
other runs sharing the machine. Both searches ended on their expected range,
and neither stopped. The results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 16 22 14 14

   * - Current
     - Range
     - Expected
     - ``search_done`` (us)
     - Accepted points (rejected)
     - Run time (s)
     - we at end of reset (mV)
   * - 50 nA
     - 3
     - 3
     - 753.6
     - 84,847 (15,729)
     - 521.8
     - 0.038
   * - 8 nA
     - 4
     - 4
     - 1649.6
     - 147,266 (23,675)
     - 836.9
     - 0.028

The point counts came within 2 % of the estimate. In the searches range 1
took 553 to 560 points a microsecond, range 2 220 to 222, range 3 74 and
range 4 70, with 1,310 to 1,510 points between integrations.
