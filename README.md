# Tetrarange

Tetrarange is a chronoamperometric current-input channel for a glucose-monitor
chip on IHP SG13G2. A re-referencing integrator holds the working electrode
`we` at `vref` = 1.65 V and integrates the cell current on C1 + C2 = 20 pF for
2, 16, 128 or 1024 us, so each of the four ranges spans 1 V below `vref` (10 uA,
1.25 uA, 156 nA and 19.5 nA full scale). After integration C2 is isolated and
its electrode plate is switched from `we` to `vref`, which adds back the step
that the electrode's droop took from the held value. A comparator with three
taps and a SystemVerilog sequencer run the conversions and the automatic range
search. The held voltage and a two-bit range code go to the chip's 8-bit ADC.

## 1 Block diagram

The channel contains the blocks below. Every analog block is hand-written
SPICE on the kit's sg13_hv devices, cap_cmim and rhigh.

```
                   +----------- C1 10 pF ------------+
                   +----------- F1 reset ------------+
  we --+-----------+--(-)                            |
       |               OTA -------- out -------------+---- F2b ----+---- hold --> ADC (0.5 pF)
  Randles    vref -----(+)                                         |        +--> comparator in
  cell                                                          C2 10 pF    +--- F4 --- vref
                                                                   |  x
  we ------------------------------- F2a --------------------------+
  vref ----------------------------- F3  --------------------------+
  vref --[taps thr, low, high]--sel--> comparator --strobe--> decision --> tetrarange_ctrl
```

The files are listed in the following table. The integrator core (OTA,
switches and capacitors) is drawn by `layout/integrator_core.tcl`, and every
channel bench simulates its extraction. The switch drivers, the vddd detector
and the comparator are simulated from their netlists.

| Block | File | Ports |
|---|---|---|
| OTA | `circuit/ota.spice` | `vdda vssa inp inn out ibias` |
| F1 reset switch | `circuit/switch_reset.spice` | `a b gp gn vdda vssa` |
| F2a, F2b transfer switches | `circuit/switch_transfer.spice` | `a b gp gn vdda vssa` |
| F3, F4 re-reference switches | `circuit/switch_reref.spice` | `a b gp gn vdda vssa` |
| C1, C2 | `circuit/caps.spice` | `we out x hold` |
| integrator core (drawn) | `circuit/integrator_core.spice` | `vdda vssa vref ibias we inn out hold` and the gate lines `f1_gp f1_gn` to `f4_gp f4_gn` |
| vddd detector | `circuit/vddd_detect.spice` | `absent vdda vssa vddd` |
| level shifter | `circuit/level_shifter.spice` | `in out outb absent vdda vssa vddd` |
| F1 driver, break-before-make | `circuit/driver_reset.spice` | `on_n absent gp gn vdda vssa vddd` |
| F2 driver (F2a and F2b) | `circuit/driver_transfer.spice` | `on absent gp gn vdda vssa vddd` |
| F3 and F4 drivers | `circuit/driver_reref.spice` | `on_n absent gp gn vdda vssa vddd` |
| comparator | `circuit/comparator.spice` | `vdda vssa vddd vref ibias in sel1 sel0 strobe decision absent` |
| integrator (assembly) | `circuit/integrator.spice` | `vdda vssa vddd vref ibias we hold f1_n f2 f3_n f4_n absent` |
| channel (assembly) | `circuit/tetrarange.spice` | `vdda vssa vddd vref ibias we hold f1_n f2 f3_n f4_n sel1 sel0 strobe decision` |
| sequencer and search | `rtl/tetrarange_ctrl.sv` | `clk rst_n auto_range range_strap[1:0] decision` in; `f1_n f2 f3_n f4_n sel[1:0] strobe` and status out |
| d_cosim wrapper | `rtl/tetrarange_cosim.sv` | one input and one output vector |

One vddd detector serves the channel, and every switch driver and the
comparator use the same level-shifter cell. Against a detector and a driver
in each of the five switches, this removed 22 transistors and cut the cost of
a time point by 11 % (a 60 us range-4 run at typical, schematic: 7,584 points
in 35.0 s before, 7,447 points in 30.7 s after). The power saved is under
1 uW (`power` at typical, schematic: 454.8 uW before, 454.6 uW after, with
the lengthened folding sinks in the second figure).

F1, F3 and F4 close while their control is low, and F2 while its control is
high. The all-low control word is therefore the reset state (F1, F3 and F4
closed, F2 open), which the channel also takes before the logic has run and
while `vddd` is absent.

On ranges 2 to 4 the comparator checks the `low` and `high` taps during
integration, every 8 cycles on range 2, 32 on range 3 and 64 on range 4, and
swaps the tap order on every other check, so that `sel` changes once a check.
A 0.4 uA step on range 4 then passes the low tap at most 16.5 us before the
trip, which leaves at most 6.6 pC on a 1 nF double layer.

## 2 Results

The figures below come from `.ci/run` on commit 9b5bcef in a clean clone,
on 2026-12-23. Every figure is schematic: no layout is drawn yet, so the leaves
are simulated from their SPICE netlists with estimated wire loads. The margin
is the distance to the nearer limit at the worst corner. The offset rows give
the larger end of the mean plus or minus three sigma over 30 fixed-seed
mismatch samples at typical.

| Row | Limit | typical | slow_cold | fast_hot | Margin |
|---|---|---|---|---|---|
| `ranges_typical` | at most 3 % FS | 0.98 | | | 2.02 |
| `transfer` | at most 3 % FS | 1.16 | 1.05 | 1.37 | 1.63 |
| `held_error_10u` | -8 to 8 mV | -0.56 | 0.10 | -1.51 | 6.49 |
| `inl_range1` | at most 0.5 % FS | 0.149 | 0.121 | 0.170 | 0.330 |
| `we_offset` | at most 6 mV | 3.66 | | | 2.34 |
| `comparator_offset` | at most 10 mV | 6.99 | | | 3.01 |
| `ota_pm_10n` | at least 55 deg | 138.0 | 135.8 | 137.3 | 80.8 |
| `loop_stability` | at least 45 deg | 93.2 | 93.1 | 93.2 | 48.1 |
| `search_3u` | range 1 | 1 | 1 | 1 | met |
| `search_400n` | range 2 | 2 | 2 | 2 | met |
| `power` | at most 600 uW | 454.8 | | | 145.2 |
| `noise_range4` (stretch) | at most 50 pA | 62.8 | 61.0 | 66.0 | missed by 16.0 |

The rows below are the project's own. The comparator's trip points are given
relative to `vref`, and the over-range rows judge the double layer's potential,
v(dl) - v(ref0), with the pin's peak printed beside it.

| Row | Limit | typical | slow_cold | fast_hot | Margin |
|---|---|---|---|---|---|
| `comparator_threshold` | -110 to -90 mV | -97.54 | -96.54 | -98.54 | 6.54 |
| `comparator_low_tap` | -1250 to -1150 mV | -1190.8 | -1190.8 | -1190.8 | 40.8 |
| `comparator_high_tap` | 50 to 150 mV | 109.3 | 89.2 | 129.3 | 20.7 |
| `loop_operating_point` | at most 50 mV | 0.001 | 0.000 | 0.004 | 50.0 |
| `overrange_step_we` | at most 50 mV | 1.46 | 1.38 | 1.64 | 48.4 |
| `overrange_step_flag` | flag set | 1 | 1 | 1 | met |
| `overrange_step_range` | range 2 | 2 | 2 | 2 | met |
| `reversed_we` | at most 50 mV | 2.39 | 2.55 | 2.28 | 47.5 |
| `reversed_range` | range 2 at most | 2 | 1 | 2 | met |
| `reversed15_we` | at most 50 mV | 3.58 | 3.77 | 3.48 | 46.2 |
| `reversed15_flag` | flag set | 1 | 1 | 1 | met |
| `reversed15_range` | range 1 at most | 1 | 1 | 1 | met |

The peak of `we` at the pin in the 0.4 uA step case is 153.9 mV at typical
(129.2 at slow_cold, 178.0 at fast_hot). It is a spike of about a nanosecond,
while F1 closes and `we` shares charge with `out`, and it moves the double
layer by less than 2 mV.

The model, the logic's command benches and its flow are not built yet, so
their rows are open. `signoff/pending` lists them with every other open item.

Each bench's run time in the same CI run, from the start of its simulation to
the end of its post step, is given in the following table. Eight runs shared
the eight cores, which made each run up to about 1.5 times slower than alone.
The four-range run took 26 minutes alone on one thread (`signoff sim` of
`ranges` at typical, schematic, on the same circuits).

| Bench | Runs | Longest run (min) | Sum of runs (min) |
|---|---|---|---|
| `ranges` | 1 | 31.3 | 31.3 |
| `overrange` | 3 | 27.4 | 81.0 |
| `search` | 3 | 10.6 | 31.0 |
| `transfer` | 3 | 6.4 | 18.4 |
| `inl` | 3 | 4.2 | 12.3 |
| `power` | 1 | 2.0 | 2.0 |
| `held` | 3 | 1.4 | 4.2 |
| `loop` | 3 | 1.1 | 2.8 |
| `comparator` | 33 | 1.0 | 24.7 |
| `offset` | 30 | 0.6 | 12.6 |
| `noise` | 3 | 0.1 | 0.4 |

The whole of `.ci/run` took 40 minutes. The four-range run still exceeds the
15 minutes alone that are aimed for. Its range-4 conversions cost about 100 time points a
microsecond, 40 of them from the time points at the clock edges and the rest
from the over-range checks, and a point costs about 6 ms.

## 3 Use

The project needs ngspice 45 with its d_cosim and ivlng support, Icarus
Verilog, Magic, Netgen, KLayout, Python 3, the IHP SG13G2 kit under
`$PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the
specification. Only a run whose last line reads SIGNOFF PASS is signed off.
Open items are listed in `signoff/pending`.

Two commands do all the set-up and work on a fresh machine. The first builds
the logic and the core's layout and runs the channel converting on its four
strapped ranges at the typical corner. The second runs the tests, which is
what CI calls.

```
make ranges
make test
```

CI (`.ci/run`) builds everything from source, runs `make test`, then
`signoff run signoff/integrator_core.toml` (the drawn core's DRC, LVS,
extraction and its own row) and `signoff run signoff/tetrarange.toml` (every
row of the channel at every corner), and prints `signoff/pending`.

Outside CI, `make layout` draws the core into `build/layout`, and
`make crossings` runs each block's shortest bench at the crossings of process,
supply and temperature, recorded in the document Tetrarange crossing runs.
