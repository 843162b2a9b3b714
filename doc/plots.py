#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  datasheet plots from the datasheet runs
# ------------------------------------------------------------------------------
"""Draws the datasheet's plots into doc/ from the run folders that
`make datasheet-runs` leaves under build/datasheet, and prints the figures
that the datasheet quotes. Each plot names its run folder, the commit and the
date of the run (from the log beside its folder) and says that the core is extracted."""

import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import long_runs  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
LAYERS = (("100p", 100e-12), ("1n", 1e-9), ("10n", 10e-9))


def stamp(folder, name):
    """'commit C, DATE' from the log that the make target writes beside a run folder."""
    path = os.path.join(folder, f"{name}.log")
    if not os.path.isfile(path):
        raise MeasureError(f"no {path}")
    with open(path) as handle:
        lines = [line.strip() for line in handle]
    if len(lines) < 2 or not lines[1]:
        raise MeasureError(f"{path} lacks the date and commit lines")
    return f"commit {lines[1]}, {lines[0]}"


def run_folder(folder, bench, corner):
    path = os.path.join(folder, "spec", bench, corner)
    if not os.path.isdir(path):
        raise MeasureError(f"no run folder {path}")
    return path


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.3")


# ------------------------------------------------------------------------------
# Held-value error against current
# ------------------------------------------------------------------------------

def held_plot(plt, folder, output, run):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    print("held-value error, range 1, 1 nF (mV)")
    for corner in CORNERS:
        path = run_folder(os.path.join(folder, "held_sweep"), "held_sweep", corner)
        table = measure.read_table(os.path.join(path, "held_sweep.txt"))
        figures = long_runs.held_sweep(table, 1e-9)
        points = sorted((int(name.split("_")[1][:-2]) * 1e-3, value) for name, value in figures.items())
        axes.plot([current for current, _ in points], [value for _, value in points], marker="o", label=corner)
        print(f"  {corner:10s} " + "  ".join(f"{current:g} uA {value:+.2f}" for current, value in points))
    axes.set_xlabel("cell current (uA)")
    axes.set_ylabel("held value less ideal (mV)")
    axes.set_title("Held-value error, range 1, 1 nF, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    caption(figure, f"held_sweep run (build/datasheet/held_sweep), {run}\nThe row's limit at 10 uA is 8 mV either way.")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(output, dpi=110)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Loop gain and phase
# ------------------------------------------------------------------------------

def loop_plot(plt, folder, output, run):
    path = run_folder(os.path.join(folder, "loop"), "loop", "typical")
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    print("loop phase margin, typical, Rs 1 kohm (deg at Hz)")
    for (name, _), colour in zip(LAYERS, ("C0", "C1", "C2")):
        for phase, level, style in (("integrate", "1.15", "-"), ("reset", "vref", "--")):
            table = measure.read_table(os.path.join(path, f"loop.{phase}.{name}.1k.{level}.txt"))
            margin, crossover = measure.phase_margin(table)
            label = f"{name}F {phase}, PM {margin:.0f} deg"
            gain_axes.semilogx(table["frequency"], table["gaindb"], style, color=colour, label=label)
            phase_axes.semilogx(table["frequency"], table["phasedeg"], style, color=colour)
            print(f"  {name:5s} {phase:9s} {margin:6.1f} at {crossover:.4g}")
    gain_axes.axhline(0, color="0.5", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.set_title("Integrator loop gain, typical, Rs 1 kohm, extracted core")
    gain_axes.legend(fontsize=7, ncol=2)
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    caption(figure, f"loop run (build/datasheet/loop), {run}\nintegrate phase at out 1.15 V")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(output, dpi=110)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Transfer error once settled
# ------------------------------------------------------------------------------

def transfer_series(path):
    """(time in us, error in % FS) of every conversion of a settled-transfer run."""
    table = measure.read_table(os.path.join(path, "transfer_settled.txt"))
    wiring = measure.plate_wiring(os.path.join(path, "cells.spice"))
    integrating = (measure.capacitance(table, "ic1", "c1") + measure.capacitance(table, "ic2", "c2") + wiring)
    times = measure.scale(table)
    series = []
    for fall in measure.edges_of(table, "hold_valid", "fall"):
        sample = fall - measure.SETTLE
        current = measure.value_at(times, measure.column(table, "icell"), sample)
        ideal = measure.VREF - current * measure.RANGE_CYCLES[0] * measure.CYCLE / integrating
        series.append((sample * 1e6, 100 * (measure.value_at(times, measure.column(table, "hold"), sample) - ideal)))
    return table, wiring, series


def transfer_plot(plt, folder, output, run):
    base = os.path.join(folder, "transfer")
    figure, (series_axes, parts_axes) = plt.subplots(1, 2, figsize=(8, 3.6), gridspec_kw={"width_ratios": [3, 2]})
    print("transfer error, range 1, 5 uA, typical (% FS)")
    for name, cdl in LAYERS + (("source", None),):
        path = run_folder(base, f"transfer_{name}", "typical")
        table, wiring, series = transfer_series(path)
        figures = long_runs.settled(table, wiring, cdl)
        label = "current alone" if cdl is None else f"{name}F"
        series_axes.plot([time for time, _ in series], [value for _, value in series], marker=".", label=label)
        print(f"  {label:14s} last {figures['error_pct_fs']:.3f}, change over the last {long_runs.SETTLE_SPAN}"
              f" conversions {figures['drift_pct_fs']:+.3f}, we step {figures['we_step_mv']:.3f} mV,"
              f" we drift {figures['we_drift_mv']:.3f} mV"
              + (f", double layer {figures['dl_share_pct_fs']:.3f}" if cdl is not None else ""))
        if name == "1n":
            parts = long_runs.layer_parts(table, cdl, wiring)
            own = figures["error_pct_fs"] - figures["dl_share_pct_fs"]
            print(f"  parts at 1 nF: step {parts['part_step_pct_fs']:.3f}, drift {parts['part_drift_pct_fs']:.3f},"
                  f" reset {parts['part_reset_pct_fs']:.3f}, sum {parts['replay_pct_fs']:.3f},"
                  f" whole drive {parts['direct_pct_fs']:.3f}, channel's own {own:.3f}")
            bars = [("slewing\nstep", parts["part_step_pct_fs"]), ("DC gain", parts["part_drift_pct_fs"]),
                    ("F1 closing,\nreset", parts["part_reset_pct_fs"]), ("channel's\nown", own)]
    parts_axes.bar([label for label, _ in bars], [value for _, value in bars], color=["C1", "C1", "C1", "C3"])
    parts_axes.set_title("Parts at 1 nF", fontsize=9)
    parts_axes.set_ylabel("% FS")
    parts_axes.tick_params(axis="x", labelsize=7)
    parts_axes.grid(True, axis="y", alpha=0.3)
    series_axes.set_ylim(-0.5, 3.0)
    series_axes.set_xlabel("time (us)")
    series_axes.set_ylabel("held value less ideal (% FS)")
    series_axes.set_title("Transfer error, range 1 at 5 uA, typical, extracted core", fontsize=9)
    series_axes.grid(True, alpha=0.3)
    series_axes.legend(fontsize=7)
    caption(figure, f"transfer_100p, _1n, _10n and _source runs (build/datasheet/transfer), {run}\n"
                    "The first conversions, before the cell settles, lie above the plotted range.")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(output, dpi=110)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Power by block
# ------------------------------------------------------------------------------

BLOCKS = (("integrator core", ("vdda_xcore",)), ("comparator", ("vdda_xcmp", "vddd_xcmp")),
          ("switch drivers", ("vdda_xd1", "vddd_xd1", "vdda_xd2", "vddd_xd2", "vdda_xd3", "vddd_xd3",
                              "vdda_xd4", "vddd_xd4")),
          ("vddd detector", ("vdda_xdet", "vddd_xdet")))


def power_by_block(table):
    """[(block, uW)] with the bias input and the total, from a power_blocks record."""
    figures = long_runs.block_power(table)
    ports = {name[:-3] for name in figures if name.startswith(("vdda_", "vddd_"))}
    named = {port for _, group in BLOCKS for port in group}
    if ports != named:
        raise MeasureError(f"metered ports {sorted(ports)} are not those of the blocks {sorted(named)}")
    rows = [(block, sum(figures[f"{port}_uw"] for port in group)) for block, group in BLOCKS]
    rows.append(("bias input", figures["bias_input_uw"]))
    rows.append(("total", figures["total_uw"]))
    return rows


def power_plot(plt, folder, output, run):
    path = run_folder(os.path.join(folder, "power"), "power_blocks", "typical")
    rows = power_by_block(measure.read_table(os.path.join(path, "power_blocks.txt")))
    print("power by block, typical (uW)")
    for block, value in rows:
        print(f"  {block:16s} {value:8.1f}")
    figure, axes = plt.subplots(figsize=(6, 2.8))
    shown = rows[:-1]
    axes.barh([block for block, _ in shown][::-1], [value for _, value in shown][::-1], color="C0")
    axes.set_xlabel("uW")
    axes.set_title(f"Power by block, typical, extracted core (total {rows[-1][1]:.0f} uW)", fontsize=9)
    axes.grid(True, axis="x", alpha=0.3)
    caption(figure, f"power_blocks run (build/datasheet/power), {run}")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(output, dpi=110)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="build/datasheet")
    parser.add_argument("--out", default=HERE)
    parser.add_argument("--only", choices=["held", "loop", "transfer", "power"], action="append")
    options = parser.parse_args(arguments)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plots = {"held": (held_plot, "datasheet_held_error.png"), "loop": (loop_plot, "datasheet_loop_gain.png"),
             "transfer": (transfer_plot, "datasheet_transfer_error.png"),
             "power": (power_plot, "datasheet_power.png")}
    logs = {"held": "held_sweep", "loop": "loop", "transfer": "transfer", "power": "power"}
    status = 0
    for name in options.only or plots:
        draw, file_name = plots[name]
        try:
            run = stamp(options.folder, logs[name])
            draw(plt, options.folder, os.path.join(options.out, file_name), run)
        except MeasureError as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
