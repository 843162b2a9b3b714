#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cv_scan.py  model's cyclic-voltammetry scan, with plot
# ------------------------------------------------------------------------------
"""Runs the real-number model with the sequencer in CV mode through a full
scan of the faradaic source and the double layer's Cdl*dE/dt, reads the cell
current back from each held value, and writes the rows as a CSV and a plot.
The parameters are those that the model bench fitted and wrote to its
parameters.txt. The scan is seconds long, so the model runs in Verilator."""

import argparse
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, HERE)

import model  # noqa: E402
import model_fit  # noqa: E402
from measure import MeasureError  # noqa: E402
from ramp import read_parameters  # noqa: E402

CYCLES = (8, 64, 512, 4096)
ZERO_CONVERSIONS = 4


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------

def build(folder):
    """The model bench and the sequencer compiled by Verilator into folder."""
    command = ["verilator", "--binary", "--timing", "-O3", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "tetrarange_rnm_bench", "-Mdir", os.path.join(folder, "obj"), "-o", "scan"]
    command += [os.path.join(ROOT, source) for source in model.SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    image = os.path.join(folder, "obj", "scan")
    if result.returncode != 0 or not os.path.isfile(image):
        raise MeasureError(f"verilator failed: {result.stdout[-500:]}{result.stderr[-1500:]}")
    return image


def run(image, parameters, options):
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    arguments += [f"+{name}={value}" for name, value in options.items()]
    result = subprocess.run([image] + arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"model scan failed: {result.stdout[-500:]}{result.stderr[-500:]}")
    return result.stdout


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def read_scan(text):
    """Held values at no current, and (time, potential, current, held, cycles, overrange) of each scan row."""
    zeros, rows = [], []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "error:":
            raise MeasureError(f"model: {line}")
        try:
            if words[0] == "zero":
                if len(words) != 6:
                    raise ValueError
                zeros.append(float(words[5]))
            elif words[0] == "scan":
                if len(words) != 7:
                    raise ValueError
                rows.append((float(words[1]), float(words[2]), float(words[3]), float(words[4]),
                             int(words[5]), int(words[6])))
        except ValueError:
            raise MeasureError(f"model printed {line!r}") from None
    if len(zeros) < 2:
        raise MeasureError(f"{len(zeros)} conversions at no current, at least two are needed")
    if abs(zeros[-1] - zeros[-2]) > 0.1e-3:
        raise MeasureError(f"the zero is not settled: its last two held values differ by "
                           f"{(zeros[-1] - zeros[-2]) * 1e3:.3f} mV")
    if not rows:
        raise MeasureError("the model printed no scan rows")
    return zeros[-1], rows


def read_back(rows, zero, capacitance):
    """(potential, source current, current read back, error of the held value) of each row.

    The current read back is (zero - held)*C/T, T the row's own window, and the
    error is the held value less its ideal, zero - I*T/C, with I the source's
    mean current over the window."""
    found = []
    for _, potential, current, held, cycles, overrange in rows:
        if cycles <= 0:
            raise MeasureError(f"a window of {cycles} cycles")
        window = cycles * model_fit.CYCLE
        ideal = zero - current * window / capacitance
        found.append((potential, current, (zero - held) * capacitance / window, held - ideal, overrange))
    return found


def figures(found, span=1.0):
    """Worst error in % of the span over the rows in range, sign kept, and the counts."""
    errors = [error for _, _, _, error, overrange in found if not overrange]
    if not errors:
        raise MeasureError("every row of the scan over-ranged")
    return {"conversions": len(found), "overranged": len(found) - len(errors),
            "worst_error_pct": model_fit.larger(*errors) / span * 100,
            "peak_current_na": max(abs(current) for _, current, _, _, _ in found) * 1e9}


def plot(found, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axis = pyplot.subplots(figsize=(5.0, 3.4))
    potentials = [potential * 1e3 for potential, _, _, _, _ in found]
    axis.plot(potentials, [read * 1e9 for _, _, read, _, _ in found], ".", markersize=1.5,
              label="read back from the held value")
    axis.plot(potentials, [current * 1e9 for _, current, _, _, _ in found], "-", linewidth=0.7,
              color="black", label="source, mean over the window")
    axis.set_xlabel("E - E0 (mV)", fontsize=8)
    axis.set_ylabel("cell current (nA)", fontsize=8)
    axis.set_title(title, fontsize=9)
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameters.txt of a model bench run")
    parser.add_argument("--out", required=True, help="folder for the model image and cv_scan.csv")
    parser.add_argument("--plot", required=True, help="PNG to write")
    parser.add_argument("--range", type=int, default=4, choices=(1, 2, 3, 4))
    parser.add_argument("--i-lim", type=float, default=7.5e-9, help="limiting current of the source, A")
    parser.add_argument("--span", type=float, default=0.2, help="scan from E0 - span to E0 + span, V")
    parser.add_argument("--rate", type=float, default=0.1, help="scan rate, V/s")
    parser.add_argument("--step", type=float, default=125.0, help="model time step, ns")
    options = parser.parse_args(arguments)
    try:
        os.makedirs(options.out, exist_ok=True)
        parameters = read_parameters(options.parameters)
        image = build(os.path.abspath(options.out))
        text = run(image, {**parameters, "step": options.step},
                   {"mode": "scan", "strap": options.range - 1, "conversions": ZERO_CONVERSIONS,
                    "e_start": -options.span, "e_end": options.span, "e0": 0, "rate": options.rate,
                    "i_lim": options.i_lim})
        zero, rows = read_scan(text)
        found = read_back(rows, zero, parameters["c1"] + parameters["c2"])
        result = figures(found)
    except MeasureError as error:
        print(f"error: cv_scan: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(options.out, "cv_scan.csv"), "w") as handle:
        handle.write("potential_v,source_a,read_a,error_mv,overrange\n")
        for potential, current, read, error, overrange in found:
            handle.write(f"{potential:.6f},{current:.6e},{read:.6e},{error * 1e3:.3f},{overrange}\n")
    plot(found, options.plot, f"range {options.range}, {options.rate * 1e3:g} mV/s, "
                              f"i_lim {options.i_lim * 1e9:g} nA")
    print(f"zero_v = {zero:.6f}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
