Tetrarange design failures
==========================

1. Failures met
---------------

Each design failure met while the channel was built is listed below with its
cause and the fix. All were met in schematic simulation.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - Every d_cosim deck stops with a time step too small at 1.876 us, when
       F3 and F4 first open after reset (transfer bench, typical, schematic).
     - Not found yet. The same stop is seen with method gear and with trap,
       and with 2 fF added on the level-shifter nodes.
     - Open, listed in ``signoff/pending``.
   * - The level shifters in the switch cells were the first node named in
       that stop.
     - A cross-coupled pair with no capacitance on its nodes.
     - Not fixed yet. With 2 fF on each node the stop moved to the vddd
       source's branch at the same time.
