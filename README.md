# Tetrarange

Tetrarange is a chronoamperometric current-input channel for a glucose-monitor
chip on IHP SG13G2. A re-referencing integrator holds the working electrode
`we` at `vref` = 1.65 V and integrates the cell current on C1 + C2 = 20 pF for
2, 16, 128 or 1024 us, so each of the four ranges spans 1 V below `vref` (10 uA,
1.25 uA, 156 nA and 19.5 nA full scale). After integration C2 is isolated and
its electrode plate is switched from `we` to `vref`, which adds back the step
that the electrode's droop took from the held value. A comparator with five
taps and a SystemVerilog sequencer run the conversions and the automatic range
search. The held voltage and a two-bit range code go to the chip's 8-bit ADC.

In cyclic-voltammetry (CV) mode the current changes sign over a scan, and the
channel reads both signs on a strapped range. Part of C2, C2b (four of its
twelve units), then has its plate taken to `vssa` instead of `vref` in
re-reference, which moves the hold down by `vref`·C2b/(C2 + Chold), about
0.5 V. The held value is then offset binary about that zero, and the `cv`
status output marks it so.

## 1 Block diagram

The channel contains the blocks below. Every analog block is hand-written
SPICE on the kit's sg13_hv devices, cap_cmim and rhigh.

```
                   +----------- C1 10 pF ------------+
                   +----------- F1 reset ------------+
  we --+-----------+--(-)                            |
       |               OTA -------- out -------------+---- F2b ----+-----------+---- hold --> ADC (0.5 pF)
  Randles    vref -----(+)                                         |           |        +--> comparator in
  cell                                                      C2a 6.7 pF   C2b 3.3 pF     +--- F4 --- vref
                                                                   |  x        |  xb
  we ------------------------------- F2a --------------------------+--- F5 ----+--- F6 --- vssa
  vref ----------------------------- F3  --------------------------+
  vref --[taps thr, low, high, cv_low, cv_high]--sel--> comparator --strobe--> decision --> tetrarange_ctrl
```

The files are listed in the following table. The integrator core (OTA,
switches and capacitors) is drawn by `layout/integrator_core.tcl`, and every
channel bench simulates its extraction. The switch drivers, the vddd detector
and the comparator are simulated from their netlists, and the comparator, the
level shifter and the drivers carry estimated wire loads on their inner nets
(about 0.1 fF per um of Metal1, with the basis in each file). The loads moved
no trip point of the comparator by the bench's 1 mV step (`comparator` at
typical, schematic: -97.54 mV on `thr`, -1190.8 mV on `low` and 109.3 mV on
`high`, with and without them, before the latch's input pair was cut to
2 um2).

| Block | File | Ports |
|---|---|---|
| OTA | `circuit/ota.spice` | `vdda vssa inp inn out ibias` |
| F1 reset switch | `circuit/switch_reset.spice` | `a b gp gn vdda vssa` |
| F2a, F2b transfer switches | `circuit/switch_transfer.spice` | `a b gp gn vdda vssa` |
| F3, F4 re-reference switches, F5 (C2b's plate to x) | `circuit/switch_reref.spice` | `a b gp gn vdda vssa` |
| F6 (C2b's plate to vssa) | `circuit/switch_shift.spice` | `a gn vssa` |
| C1, C2a, C2b | `circuit/caps.spice` | `we out x xb hold` |
| integrator core (drawn) | `circuit/integrator_core.spice` | `vdda vssa vref ibias we inn out hold` and the gate lines `f1_gp f1_gn` to `f5_gp f5_gn`, `f6_gn` |
| vddd detector | `circuit/vddd_detect.spice` | `absent vdda vssa vddd` |
| level shifter | `circuit/level_shifter.spice` | `in out outb absent vdda vssa vddd` |
| F1 driver, break-before-make | `circuit/driver_reset.spice` | `on_n absent gp gn vdda vssa vddd` |
| F2 and F6 drivers | `circuit/driver_transfer.spice` | `on absent gp gn vdda vssa vddd` |
| F3, F4 and F5 drivers | `circuit/driver_reref.spice` | `on_n absent gp gn vdda vssa vddd` |
| cv_high tap amplifier | `circuit/tap_amplifier.spice` | `vdda vssa ibias vref out sense fb` |
| comparator | `circuit/comparator.spice` | `vdda vssa vddd vref ibias in sel2 sel1 sel0 strobe decision absent` |
| integrator (assembly) | `circuit/integrator.spice` | `vdda vssa vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 absent` |
| channel (assembly) | `circuit/tetrarange.spice` | `vdda vssa vddd vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision` |
| sequencer and search | `rtl/tetrarange_ctrl.sv` | `clk rst_n auto_range cv_mode range_strap[1:0] decision` in; `f1_n f2 f3_n f4_n f5_n f6 sel[2:0] strobe` and status (`range cv hold_valid search_done overrange reversed`) out |
| d_cosim wrapper | `rtl/tetrarange_cosim.sv` | one input and one output vector |
| real-number model | `model/tetrarange_rnm.sv` | `f1_n f2 f3_n f4_n f5_n f6 sel[2:0] strobe`, real `cell_current` in; `decision`, real `hold out we x xb double_layer` out |
| model runs with the sequencer | `model/tetrarange_rnm_bench.sv` | none (top of the model bench and the ramp) |

One vddd detector serves the channel, and every switch driver and the
comparator use the same level-shifter cell. Against a detector and a driver
in each of the five switches, this removed 22 transistors and cut the cost of
a time point by 11 % (a 60 us range-4 run at typical, schematic: 7,584 points
in 35.0 s before, 7,447 points in 30.7 s after). The power saved is under
1 uW (`power` at typical, schematic: 454.8 uW before, 454.6 uW after, with
the lengthened folding sinks in the second figure).

F1, F3, F4 and F5 close while their control is low, and F2 and F6 while
their control is high. The all-low control word is therefore the reset state
(F1, F3, F4 and F5 closed, F2 and F6 open), which the channel also takes
before the logic has run and while `vddd` is absent.

A conversion on a range of N integrate cycles lasts N + 13 cycles of the
4 MHz clock: integrate, isolate (1 cycle), re-reference (7), release (2) and
reconnect (3). In re-reference F3 takes `x` to `vref` in cycle 0, the
comparator checks `thr` in cycle 1 and `high` in cycle 2 on the finished
hold, and `hold_valid` is high in cycles 4 and 5. Each strobe's fall and each
change of tap kick the isolated hold for a few nanoseconds (6.3 to 9.4 mV at
the start of cycle 3 over the corners, `held` in the CI run of section 2,
extracted core), so no switch, tap or strobe edge falls inside `hold_valid`
or within a cycle of either of its edges, and the ADC may sample the hold at any instant of the
window.

On every range the comparator checks the `low` and `high` taps during
integration, every 4 cycles on range 1, every 16 on range 2 and every 64 on
ranges 3 and 4, and swaps the tap order on every other check, so that `sel`
changes once a check. Ranges 2 to 4 end with a check of their own in their
last four cycles, so a late over-range is flagged too. On range 1 the low
tap's last strobe falls in isolate, on the finished hold, because at
slow_cold the OTA slews a 20 uA overload past the tap only in the last half
cycle. A 0.4 uA step on
range 3 or 4 passes the low tap at most 16.5 us before the trip, which
leaves at most 6.6 pC on a 1 nF double layer. A trip ends the integration,
sets `overrange`, and adds 48 cycles (12 us) of reset, about five times
(Rs + 1/gm)·Cdl with 1 nF, so that the double layer settles before the next
integration. In the search a low trip restarts from range 1, and a high
trip (a reversed current) ends the search on the last range without one,
with `reversed` and `search_done` set.

In CV mode (`cv_mode` high, taken at a conversion boundary like the straps)
the range is strapped, the search is off, and the checks use the CV taps
`cv_low` and `cv_high`, 0.6 V either side of `vref` (vref·21/33 from the
tap string and vref·45/33 from a small amplifier, decided by an NMOS input
pair of its own). On range 1, `cv_low` is checked in cycles 1 and 7 and
`cv_high` in cycle 3 and once more on the finished hold in re-reference
cycle 0. A conversion that trips is flagged and not shifted, so its hold
stays above `vssa`.

## 2 Results

The figures below come from `.ci/run` on commit 98ce1f3 in a clean clone with
an empty HOME, on 2026-12-24. `signoff run signoff/integrator_core.toml` and
`signoff run signoff/tetrarange.toml` both ended SIGNOFF PASS: every row of
the channel met its limit at every corner, the noise stretch row too, and
each of the four planted faults of the channel and the one of the core was
caught. The tables are printed by
`python3 doc/results.py CONFIG build/signoff/NAME` from that run's values.
"extracted core" marks a row whose runs held the integrator core as drawn and
extracted (capacitance only), with the rest of the channel from its SPICE
netlists. "schematic" marks a row whose bench holds no core (the comparator
benches, biased through the OTA). "model" marks the rows of the real-number
model, fitted in the same bench to runs of the extracted core at that corner
(`model_agreement` and `cv_agreement` are the model's held value less that of
a transistor run made by the bench). "logic" marks the sequencer's testbench
around the model and its routed flow. The margin is the distance from the
worst figure to the nearer limit. `we_offset` and `comparator_offset` are
the larger end of the mean plus or minus three sigma over 30 fixed-seed
mismatch samples at typical.

| Row | Limit | typical | slow_cold | fast_hot | Worst at | Margin | Netlist |
|---|---|---|---|---|---|---|---|
| `comparator_threshold` | -110 to -90 mV | -99.54 | -99.54 | -100.5 | fast_hot | 9.463 | schematic |
| `comparator_threshold_crossing` | -110 to -90 mV |  |  | -100.5 | fast_hot vdd=3.0 | 9.463 | schematic |
| `comparator_low_tap` | -1250 to -1150 mV | -1191 | -1191 | -1191 | fast_hot | 40.74 | schematic |
| `comparator_high_tap` | 50 to 150 mV | 109.3 | 89.25 | 109.3 | slow_cold | 39.25 | schematic |
| `comparator_cv_low_tap` | -650 to -556 mV | -594.3 | -589.3 | -594.3 | slow_cold | 33.33 | schematic |
| `comparator_cv_high_tap` | 556 to 650 mV | 596.8 | 596.8 | 596.8 | fast_hot | 40.75 | schematic |
| `comparator_decision` | at most 120 ns | 6.545 | 8.068 | 6.328 | slow_cold | 111.9 | schematic |
| `comparator_cv_decision` | at most 120 ns | 6.426 | 7.947 | 5.704 | slow_cold | 112.1 | schematic |
| `tap_amplifier_pm` | at least 45 deg | 75.72 | 77.24 | 75.18 | fast_hot | 30.18 | schematic |
| `loop_operating_point` | at most 50 mV | 0.0001859 | 0.001088 | 0.00105 | slow_cold | 50 | extracted core |
| `overrange_step_we` | at most 50 mV | 1.274 | 1.139 | 2.397 | fast_hot | 47.6 | extracted core |
| `overrange_step_flag` | at least 1 | 1 | 1 | 1 | typical | met | extracted core |
| `overrange_step_range` | exactly 2 | 2 | 2 | 2 | typical | met | extracted core |
| `reversed_we` | at most 50 mV | 2.396 | 2.517 | 2.334 | slow_cold | 47.48 | extracted core |
| `reversed_range` | at most 2 | 1 | 1 | 2 | fast_hot | met | extracted core |
| `reversed15_we` | at most 50 mV | 3.586 | 3.682 | 3.533 | slow_cold | 46.32 | extracted core |
| `reversed15_flag` | at least 1 | 1 | 1 | 1 | typical | met | extracted core |
| `reversed15_range` | at most 1 | 1 | 1 | 1 | typical | met | extracted core |
| `ota_cv_reach` | at least 0.65 V | 0.9867 | 0.7517 | 1.19 | slow_cold | 0.1017 | schematic |
| `held_valid_window` | -8 to 8 mV | 0.5219 | 1.201 | -0.6445 | slow_cold | 6.799 | extracted core |
| `cv_zero` | -8 to 8 mV | 6.317 | 5.786 | 6.912 | fast_hot | 1.088 | extracted core |
| `cv_transfer` | at most 3 % FS | 1.092 | 0.9988 | 1.223 | fast_hot | 1.777 | extracted core |
| `cv_inl` | at most 0.5 % FS | 0.1622 | 0.1391 | 0.1707 | fast_hot | 0.3293 | extracted core |
| `cv_inl_span` | at least 0.9 | 0.9267 | 0.9349 | 0.917 | fast_hot | 0.01704 | extracted core |
| `cv_scan` | at most 3 % FS | 0.4652 | 0.4257 | 0.458 | typical | 2.535 | extracted core |
| `cv_mode_change` | at most 3 % FS | 1.399 | 1.19 | 1.676 | fast_hot | 1.324 | extracted core |
| `cv_mode_change_dl` | at most 50 mV | 5.79 | 5.832 | 5.94 | fast_hot | 44.06 | extracted core |
| `cv_overrange` | at most 50 mV | 29.51 | 30.63 | 29.77 | slow_cold | 19.37 | extracted core |
| `cv_overrange_flag` | at most 0 | 0 | 0 | 0 | typical | met | extracted core |
| `cv_overrange_hold` | at least 0 V | 0.4298 | 0.5461 | 0.2937 | fast_hot | 0.2937 | extracted core |
| `overrange_range1` | at most 0 | 0 | 0 | 0 | typical | met | extracted core |
| `overrange_range1_recovery` | at most 3 % FS | 1.411 | 1.162 | 1.732 | fast_hot | 1.268 | extracted core |
| `reversed_small` | at least 2 | 2 | 2 | 2 | typical | met | extracted core |
| `cv_agreement` | -4 to 4 mV | 0.3064 | 0.5196 | 0.08633 | slow_cold | 3.48 | model |
| `cv_sequence` | at most 0 | 0 |  |  | typical | met | logic |
| `startup_f1_closed` | at most 100 mV | 0.03103 | 0.0339 | 0.03087 | slow_cold | 99.97 | extracted core |
| `startup_latch` | at most 0 | 0 | 0 | 0 | typical | met | extracted core |
| `startup_first_conversion` | at most 3 % FS | 1.774 | 1.514 | 2.172 | fast_hot | 0.8284 | extracted core |
| `ranges_typical` | at most 3 % FS | 1.585 |  |  | typical | 1.415 | extracted core |
| `transfer` | at most 3 % FS | 1.66 | 1.406 | 2.027 | fast_hot | 0.9729 | extracted core |
| `held_error_10u` | -8 to 8 mV | 0.5219 | 1.201 | -0.6361 | slow_cold | 6.799 | extracted core |
| `inl_range1` | at most 0.5 % FS | 0.1323 | 0.1144 | 0.1435 | fast_hot | 0.3565 | extracted core |
| `we_offset` | at most 6 mV | 2.098 |  |  | typical, 3sigma of 30 samples | 3.902 | extracted core |
| `comparator_offset` | at most 10 mV | 3.919 |  |  | typical, 3sigma of 30 samples | 6.081 | schematic |
| `ota_pm_10n` | at least 55 deg | 138.2 | 136.4 | 137.6 | slow_cold | 81.38 | extracted core |
| `loop_stability` | at least 45 deg | 92.51 | 92.35 | 92.49 | slow_cold | 47.35 | extracted core |
| `search_3u` | exactly 1 | 1 | 1 | 1 | typical | met | extracted core |
| `search_400n` | exactly 2 | 2 | 2 | 2 | typical | met | extracted core |
| `model_search_3u` | exactly 1 | 1 | 1 | 1 | typical | met | model |
| `model_search_400n` | exactly 2 | 2 | 2 | 2 | typical | met | model |
| `model_search_50n` | exactly 3 | 3 | 3 | 3 | typical | met | model |
| `model_search_8n` | exactly 4 | 4 | 4 | 4 | typical | met | model |
| `model_agreement` | -4 to 4 mV | 0.008078 | -0.09093 | 0.3259 | fast_hot | 3.674 | model |
| `power` | at most 600 uW | 462.9 |  |  | typical | 137.1 | extracted core |
| `noise_range4` (stretch) | at most 50 pA | 45.22 | 44.09 | 47.43 | fast_hot | 2.568 | extracted core |
| `logic_bench` | at most 0 | 0 |  |  | typical | met | logic |
| `logic_reset` | at most 0 | 0 |  |  | typical | met | logic |
| `flow_violations` | at most 0 | 0 |  |  | typical | met | logic |
| `flow_setup_slack` | at least 0 ns | 2.183 |  |  | typical | 2.183 | logic |
| `flow_hold_slack` | at least 0 ns | 0.0986 |  |  | typical | 0.0986 | logic |

The rows from `ota_cv_reach` to `cv_sequence` are those of the voltammetry
mode and of over-range on range 1 (section 1). `cv_zero` meets its 8 mV at
fast_hot by 1.09 mV: the held value at zero current sits 5.8 to 6.9 mV above
the zero computed from the capacitances, and a normal conversion at zero
current reads 2.6 to 6.0 mV above `vref` over the corners (conversion 0 of
the `cv` deck, same run), so most of it is the channel's own offset at zero
current, the same in both modes, which the chip's calibration removes
(datasheet, section 6).

The range-1 over-range checks cost transfer accuracy on range 1: `transfer`
read 1.29, 1.15 and 1.52 % FS at the three corners in the CI run of 383b42e,
before them, and 1.66, 1.41 and 2.03 % FS here. That is 2.6 to 5.1 mV, or
50 to 100 fC on 20 pF, for the three strobes in a range-1 integration, of
the order of the charge that the preamplifier's input pair kicks back into `in`
as its drains swing. The kickback was not run apart.

The held value at 10 uA on range 1 (`held`, extracted core, same run) is
given in the following table: 5 ns before `hold_valid` falls, at the worst
instant while it is high, and without re-referencing (just before F3
closes), with the charge left on the 1 nF double layer. The bench runs the
sequencer, its outputs through sg13g2_buf_2 cells with 50 fF, and judges the
fourth conversion after reset.

| Corner | Error at the end of hold_valid (mV) | Worst error inside hold_valid (mV) | Error, not re-referenced (mV) | Double-layer charge (pC) |
|---|---|---|---|---|
| typical | 0.52 | 0.52 | 4.71 | 0.454 |
| slow_cold | 1.20 | 1.20 | 11.84 | 0.434 |
| fast_hot | -0.64 | -0.64 | -4.35 | 0.495 |

The ideal is vref less the charge that flowed through C1 and C2 in the same
run over their capacitance, read from the two capacitors' own voltages, so it
follows each corner's capacitors.

The drawn core's own row, on its extraction alone (`signoff/integrator_core.toml`,
same run; DRC 0, LVS match, 66,969 um2), is given below.

| Row | Limit | typical | slow_cold | fast_hot | Worst at | Margin | Netlist |
|---|---|---|---|---|---|---|---|
| `core_f2_step` | -8.3 to 4.7 mV | -2.536 | -1.402 | -5.324 | fast_hot | 2.976 | extracted core |

The peak of `we` at the pin in the 0.4 uA step case is 148.9 mV at typical
(120.9 at slow_cold, 169.9 at fast_hot, extracted core, same run). It is a
spike of about a nanosecond while F1 closes and `we` shares charge with `out`.
The double layer moves by the `overrange_step_we` figures above.

Each bench's run time in the same run, from the oldest to the newest file of
each run folder, is given in the following table (`python3 doc/run_times.py
build/signoff/tetrarange`). Eight runs shared the eight cores, and the core's
sign-off ran beside them.

| Bench | Runs | Longest run (min) | Sum of runs (min) |
|---|---|---|---|
| `overrange` | 3 | 18.9 | 53.5 |
| `cv_scan` | 3 | 14.5 | 41.9 |
| `comparator` | 34 | 1.0 | 29.0 |
| `search` | 3 | 6.5 | 19.1 |
| `ranges` | 1 | 17.5 | 17.5 |
| `cv` | 3 | 5.6 | 16.0 |
| `overload` | 3 | 4.0 | 11.4 |
| `inl` | 3 | 3.9 | 11.1 |
| `transfer` | 3 | 3.1 | 9.3 |
| `offset` | 30 | 0.4 | 9.2 |
| `model` | 3 | 2.5 | 7.4 |
| `held` | 3 | 2.3 | 6.4 |
| `cv_overrange` | 3 | 1.5 | 4.5 |
| `comparator_cv` | 3 | 1.2 | 3.4 |
| `flow` | 1 | 2.7 | 2.7 |
| `power` | 1 | 2.4 | 2.4 |
| `loop` | 3 | 0.9 | 2.3 |
| `startup` | 3 | 0.7 | 2.0 |
| `ota_reach` | 3 | 0.5 | 1.4 |
| `rtl` | 1 | 1.3 | 1.3 |
| `noise` | 3 | 0.1 | 0.3 |
| `tap_amplifier` | 3 | 0.0 | 0.0 |
| all | 116 | | 252.0 |

The channel's rows took 34.4 minutes and its planted faults 5.0 minutes,
and the whole of `.ci/run` took 40.8 minutes, over the 30 minutes that the
project keeps it to, so `ci_time` stays open. The runs add up to 252
minutes. Against the CI run of f082675 (33.1 minutes, 206 minutes of runs)
every cosimulated deck converts three cycles longer per conversion, and
`held` now runs the sequencer; the run time also moves by 15 % or more from
run to run on this machine (38.5 minutes for the same figures on 7583810).

## 3 Use

The project needs ngspice 45 with its d_cosim and ivlng support, Icarus
Verilog, Verilator (for `make cv` only), Magic, Netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME`, Python 3, the IHP SG13G2 kit under `$PDK_ROOT`, and the
sign-off command `signoff`, which judges every row of the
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
extraction and its own row) beside `signoff run signoff/tetrarange.toml`
(every row of the channel at every corner, the model, the logic's bench and
its flow, and the planted faults), and prints `signoff/pending`.

Outside CI, `make layout` draws the core into `build/layout`,
`make crossings` runs each block's shortest bench at the crossings of process,
supply and temperature, and `make mismatch` runs the cosimulated search and
over-range benches at fast_hot with eight mismatch samples each. Both are
recorded in the document Tetrarange crossing runs.

### 3.1 Sequencer flow

`make flow` takes `rtl/tetrarange_ctrl.sv` through the stock
OpenROAD-flow-scripts flow in `$FLOW_HOME` on the ihp-sg13g2 platform with
its SG13G2 standard cells, from synthesis (Yosys with `read_slang`) to a
routed and extracted layout in `build/flow`. The script is `flow/run.sh`,
with `flow/config.mk` and the constraints in `flow/tetrarange_ctrl.sdc`. It
starts from an empty work folder, uses two cores (`NUM_CORES`), and prints
the figures as `name = number` lines. The `flow` command bench of
`signoff/tetrarange.toml` runs the same script in its own run folder, and
the rows `flow_violations`, `flow_setup_slack` and `flow_hold_slack` judge
its `violations`, `setup_slack_ns` and `hold_slack_ns`. The bench fails if
the flow fails or if a report is missing or cannot be read.

The clock is 4 MHz (250 ns) with 0.5 ns of setup and 0.1 ns of hold
uncertainty. Timing is taken at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) corners of the cell library, with a 5 % derate, early and late, on
cells and nets, after extraction with the flow's own OpenRCX rules (one set,
used at both corners). The ports are constrained as given in the following
table. Every input is driven by an sg13g2_buf_4 and every output carries
50 fF.

| Port | Constraint | Reason |
|---|---|---|
| `rst_n`, `auto_range`, `range_strap` | at most 25 ns from the port, no hold or removal check | asynchronous, each enters through a two-flop synchroniser |
| `decision` | 0 to 40 ns after the falling clock edge | the strobe rises on the falling edge, and the comparator's set-reset pair holds `decision` between strobes |
| every output | settled within 4 ns of the edge that launches it | `f2` must lag `f1_n` by less than the 5 ns by which F1's driver delays its closing edge |

The figures below come from `signoff sim signoff/tetrarange.toml flow
--corner typical` on commit 5aeea56, on two cores. They are from the routed
and extracted layout.

| Figure | slow | fast |
|---|---|---|
| setup slack (ns) | 2.182 | 2.962 |
| hold slack (ns) | 0.371 | 0.091 |

The worst setup path is `strobe` against its 4 ns bound (1.32 ns after the
clock edge at slow), and the worst hold path runs from `conversion_settled`
to `search_done` at fast. Detailed routing left no violation and the antenna
check found none. The block has 373 cells (59 flip-flops, 18 clock buffers
and 37 buffers added by repair, without fill and tap cells) with 5,997 um2 of
cell area (52 % of the core). The die is 150 um square with a core of 109 um
by 106 um, far more than the cells need, because the platform's power ring
needs a core of at least 100 um. The run took 97 s.

The flow's `make lvs` fails with the kit as installed, so it is left out, and
no KLayout DRC is run on the flow's GDS.

`make ramp` fits the real-number model at typical and records its held values
over a current ramp on the four ranges, as described in the document
Tetrarange real-number model. It installs matplotlib from `requirements.txt`
when it is missing.

`make cv` fits the model at typical and runs it with the sequencer through a
full voltammetry scan at 100 mV/s on range 4, Cdl·dE/dt included, in
Verilator, and redraws `doc/cv_scan.png`, as described in the document
Tetrarange real-number model.

`make search-long` runs the 50 nA and 8 nA searches on transistors at typical,
recorded in the document Tetrarange long searches. `make datasheet-runs` makes
the datasheet's runs (held-value sweep, loop curves, settled transfer error
and power by block) and its plots, and `doc/datasheet.rst` is the datasheet.
Both use `datasheet/datasheet.toml`, which CI does not run. matplotlib, which
the plots need, comes from PyPI (`python3 -m pip install matplotlib`).
