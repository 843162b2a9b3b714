#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ramp.py  model's held values over a current ramp, with plot
# ------------------------------------------------------------------------------
"""Runs the real-number model with the sequencer on each strapped range, with
the cell current stepped up to full scale, and writes the held values as a
CSV and a plot. The parameters are those that the model bench fitted and
wrote to its parameters.txt."""

import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import model  # noqa: E402
import model_fit  # noqa: E402
from measure import MeasureError  # noqa: E402

FULL_SCALE = (10e-6, 1.25e-6, 156.25e-9, 19.53125e-9)
CYCLES = (8, 64, 512, 4096)
CONVERSIONS = (4, 4, 2, 2)          # a level's conversions; ranges 3 and 4 settle within two
UNITS = (("uA", 1e6), ("uA", 1e6), ("nA", 1e9), ("nA", 1e9))


def read_parameters(path):
    """Lines of +name=value, as the model bench writes them."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            name, equals, value = text.lstrip("+").partition("=")
            if not text.startswith("+") or not equals:
                raise MeasureError(f"{path}:{number}: not +name=value: {text!r}")
            try:
                parameters[name] = float(value)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {name} is not a number") from None
    model_fit.check_physical(parameters)
    return parameters


def ramp(parameters, folder, levels):
    """(range, current, held, ideal) of the last conversion at each level on each range."""
    runner = model.Model(folder)
    capacitance = parameters["c1"] + parameters["c2"]
    rows = []
    for code, full in enumerate(FULL_SCALE):
        _, found = model_fit.model_lines(runner.run(parameters, mode="ramp", strap=code, current=full,
                                                    levels=levels, conversions=CONVERSIONS[code]))
        if len(found) != levels or any(number != code + 1 for _, number, _, _ in found):
            raise MeasureError(f"range {code + 1}: {len(found)} levels of {levels}, or on another range")
        for _, number, current, held in found:
            ideal = parameters["vref"] - current * CYCLES[code] * model_fit.CYCLE / capacitance
            rows.append((number, current, held, ideal))
    return rows


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(2, 2, figsize=(6.4, 4.8), sharey=True)
    for code, axis in enumerate(axes.flat):
        unit, scale = UNITS[code]
        chosen = [(current * scale, held, ideal) for number, current, held, ideal in rows if number == code + 1]
        axis.plot([c for c, _, _ in chosen], [h for _, h, _ in chosen], "o-", markersize=3, label="model")
        axis.plot([c for c, _, _ in chosen], [i for _, _, i in chosen], "--", linewidth=0.8, label="ideal")
        axis.set_title(f"range {code + 1}", fontsize=9)
        axis.set_xlabel(f"cell current ({unit})", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
        if code % 2 == 0:
            axis.set_ylabel("held value (V)", fontsize=8)
    axes.flat[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameters.txt of a model bench run")
    parser.add_argument("--out", required=True, help="folder for the model image and ramp.csv")
    parser.add_argument("--plot", required=True, help="PNG to write")
    parser.add_argument("--levels", type=int, default=10)
    options = parser.parse_args(arguments)
    try:
        os.makedirs(options.out, exist_ok=True)
        rows = ramp(read_parameters(options.parameters), os.path.abspath(options.out), options.levels)
    except MeasureError as error:
        print(f"error: ramp: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(options.out, "ramp.csv"), "w") as handle:
        handle.write("range,current_a,held_v,ideal_v,error_mv\n")
        for number, current, held, ideal in rows:
            handle.write(f"{number},{current:.6e},{held:.6f},{ideal:.6f},{(held - ideal) * 1e3:.3f}\n")
    plot(rows, options.plot)
    print("range  current       held (V)   ideal (V)  error (mV)")
    for number, current, held, ideal in rows:
        print(f"{number:5d}  {current:.4e}  {held:.5f}   {ideal:.5f}   {(held - ideal) * 1e3:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
