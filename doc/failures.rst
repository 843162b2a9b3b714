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
