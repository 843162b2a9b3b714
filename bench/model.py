#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  model bench: fit, search and agreement at one corner
# ------------------------------------------------------------------------------
"""Runs the block decks on the corner's netlist, fits the real-number model
to them, and prints the model's search ranges and its agreement with the
transistors as "name = value". A failed simulation, a failed fit or a fitted
value outside its physical range ends with exit status 1."""

import argparse
import math
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
import model_fit  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("model/tetrarange_rnm.sv", "model/tetrarange_rnm_bench.sv", "rtl/tetrarange_ctrl.sv")
SEARCHES = (("range_3u", 3e-6), ("range_400n", 0.4e-6), ("range_50n", 50e-9), ("range_8n", 8e-9))
AGREEMENT_CONVERSIONS = 10
CV_CONVERSIONS = 5


# ------------------------------------------------------------------------------
# Simulators
# ------------------------------------------------------------------------------

def compose(deck, header, netlist, target):
    """The deck with the corner's header and netlist after its title line, its relative includes made absolute."""
    if not os.path.isfile(deck):
        raise MeasureError(f"{deck}: no such deck")
    with open(deck) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].startswith(("*", ".")):
        raise MeasureError(f"{deck}: the first line must be the title")
    folder = os.path.dirname(os.path.abspath(deck))
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {os.path.join(folder, words[1])}"
        body.append(line)
    with open(target, "w") as handle:
        handle.write("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n")


FATAL = ("error", "timestep too small", "simulation(s) aborted", "no convergence")


def ngspice(deck, folder):
    name = os.path.splitext(os.path.basename(deck))[0]
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        failed = [line.strip() for line in handle if any(word in line.lower() for word in FATAL)
                  and not line.lower().lstrip().startswith("warning")]
    if status != 0 or failed:
        raise MeasureError(f"{deck} failed (status {status}): {'; '.join(failed[:3])}, see {log}")


class Model:
    """The compiled model with its sequencer, run once for each call."""

    def __init__(self, folder):
        self.folder = folder
        self.image = os.path.join(folder, "model.vvp")
        command = ["iverilog", "-g2012", "-o", self.image, "-s", "tetrarange_rnm_bench"]
        command += [os.path.join(ROOT, source) for source in SOURCES]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasureError(f"iverilog failed: {result.stdout}{result.stderr}")

    def run(self, parameters, **options):
        arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()]
        arguments += [f"+{name}={value}" for name, value in options.items()]
        result = subprocess.run(["vvp", "-N", self.image] + arguments, cwd=self.folder,
                                capture_output=True, text=True, timeout=600)
        if result.returncode != 0:
            raise MeasureError(f"model run {options} failed: {result.stdout[-500:]}{result.stderr}")
        return result.stdout


def model_table(text, path):
    """The model's rows of node voltages, read as a waveform table."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith("time ")), None)
    if start is None:
        raise MeasureError("the model printed no node voltages")
    with open(path, "w") as handle:
        handle.write("\n".join(line for line in lines[start:] if not line.startswith("$finish")) + "\n")
    return measure.read_table(path)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit(folder, header, netlist, model, log):
    parameters = {"vref": model_fit.VREF}

    # block runs
    blocks = os.path.join(folder, "model_blocks.sp")
    compose(os.path.join(ROOT, "bench", "model_blocks.sp"), header, netlist, blocks)
    ngspice(blocks, folder)
    values = model_fit.read_values(os.path.join(folder, "blocks.txt"))
    parameters.update(model_fit.ota(measure.read_table(os.path.join(folder, "ota_dc.txt"))))
    wiring_c1 = measure.plate_wiring(netlist, plates=({"out", "we"},))
    wiring_c2 = measure.plate_wiring(netlist, plates=({"hold", "x"},))
    wiring_c2b = measure.plate_wiring(netlist, plates=({"hold", "xb"},))
    parameters.update(model_fit.capacitances(values, wiring_c1, wiring_c2, wiring_c2b))
    parameters.update(model_fit.switches(values))
    parameters.update(model_fit.taps(values))
    parameters.update(model_fit.cv_taps(values))
    log(f"blocks done, gm {parameters['gm'] * 1e3:.4f} mS, C1 {parameters['c1'] * 1e12:.3f} pF")

    # cell
    cell = model_fit.randles(os.path.join(ROOT, "bench", "environment.inc"))
    parameters.update(cell)

    # switch charges
    deck = os.path.join(ROOT, "bench", "model_steps.sp")
    steps = os.path.join(folder, "model_steps.sp")
    compose(deck, header, netlist, steps)
    ngspice(steps, folder)
    given = model_fit.deck_parameters(deck)
    cycles, reset = int(given["ncycles"]), given["treset"]
    conversion = (cycles + 10) * model_fit.CYCLE
    edges = model_fit.edge_times(reset + conversion, cycles)
    measured = model_fit.edge_steps(measure.read_table(os.path.join(folder, "steps.txt")), edges, "ref")

    def steps_of(charges, name):
        text = model.run({**parameters, **charges}, mode="phases", conversions=2, current=0)
        return model_fit.edge_steps(model_table(text, os.path.join(folder, f"phases_{name}.txt")), edges)

    zero = {name: 0.0 for name in model_fit.CHARGES}
    base = steps_of(zero, "base")
    responses = {name: steps_of({**zero, name: 1e-15}, name) for name in model_fit.CHARGES}
    weights = model_fit.node_weights(parameters, cell["cdl"], len(edges))
    charges = model_fit.fit_charges(measured, base, responses, weights)
    parameters.update({name: charges[name] for name in model_fit.CHARGES})
    log(f"switch charges done, {charges['charge_residual']:.0%} of the edge charge left")

    model_fit.check_physical(parameters)
    return parameters, charges["charge_residual"]


# ------------------------------------------------------------------------------
# Agreement and searches
# ------------------------------------------------------------------------------

def reference(folder, header, netlist):
    """Held value of the transistors in periodic operation, and the deck's current and double layer."""
    deck = os.path.join(ROOT, "bench", "model_reference.sp")
    run = os.path.join(folder, "model_reference.sp")
    compose(deck, header, netlist, run)
    ngspice(run, folder)
    table = measure.read_table(os.path.join(folder, "reference.txt"))
    measure.reset_state(table)
    given = model_fit.deck_parameters(deck)
    return model_fit.settled(model_fit.held_values(table)), given["icell"], given["cdl"]


def reference_cv(folder, header, netlist):
    """Settled CV held values of the transistors at +icell and then -icell, with the deck's parameters."""
    deck = os.path.join(ROOT, "bench", "model_reference_cv.sp")
    run = os.path.join(folder, "model_reference_cv.sp")
    compose(deck, header, netlist, run)
    ngspice(run, folder)
    table = measure.read_table(os.path.join(folder, "reference_cv.txt"))
    measure.reset_state(table)
    given = model_fit.deck_parameters(deck)
    held = model_fit.held_values(table)
    half = int(given["conversions"]) // 2
    if len(held) != 2 * half:
        raise MeasureError(f"{len(held)} CV conversions in the transistor run, {2 * half} expected")
    return model_fit.settled(held[:half], least=3), model_fit.settled(held[half:], least=3), given


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    options = parser.parse_args(arguments)
    started = time.time()

    def log(text):
        print(f"{time.time() - started:7.1f} s  {text}", flush=True)

    try:
        for name in ("folder", "header", "netlist"):
            if not getattr(options, name):
                raise MeasureError(f"no {name}: run from the sign-off or give --{name}")
        folder = os.path.abspath(options.folder)
        model = Model(folder)
        parameters, residual = fit(folder, options.header, options.netlist, model, log)
        with open(os.path.join(folder, "parameters.txt"), "w") as handle:
            handle.writelines(f"+{name}={value:.9g}\n" for name, value in parameters.items())

        transistors, current, cdl = reference(folder, options.header, options.netlist)
        log("transistor reference done")
        figures, rows = model_fit.model_lines(model.run({**parameters, "cdl": cdl}, mode="strapped", strap=0,
                                                        current=current, conversions=AGREEMENT_CONVERSIONS))
        held = model_fit.settled([value for _, _, _, value in rows])

        cv_positive, cv_negative, given = reference_cv(folder, options.header, options.netlist)
        log("transistor CV reference done")
        _, rows = model_fit.model_lines(model.run({**parameters, "cdl": given["cdl"]}, mode="cv", strap=0,
                                        current=given["icell"], conversions=CV_CONVERSIONS))
        positive, negative = model_fit.split_at_sign(rows)
        model_cv = (model_fit.settled(positive), model_fit.settled(negative))

        ranges = {}
        for name, amperes in SEARCHES:
            found, _ = model_fit.model_lines(model.run(parameters, mode="search", current=amperes))
            if "range" not in found:
                raise MeasureError(f"the search for {amperes:g} A printed no range")
            ranges[name] = int(found["range"])
        log("model runs done")
    except (MeasureError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    for name, value in ranges.items():
        print(f"{name} = {value}")
    print(f"agreement_mv = {(held - transistors) * 1e3:.6g}")
    print(f"model_held_v = {held:.9g}")
    print(f"transistor_held_v = {transistors:.9g}")
    cv_errors = [(model_cv[0] - cv_positive) * 1e3, (model_cv[1] - cv_negative) * 1e3]
    print(f"cv_agreement_mv = {model_fit.larger(*cv_errors):.6g}")
    print(f"cv_positive_mv = {cv_errors[0]:.6g}")
    print(f"cv_negative_mv = {cv_errors[1]:.6g}")
    print(f"cv_model_positive_v = {model_cv[0]:.9g}")
    print(f"cv_model_negative_v = {model_cv[1]:.9g}")
    print(f"cv_transistor_positive_v = {cv_positive:.9g}")
    print(f"cv_transistor_negative_v = {cv_negative:.9g}")
    print(f"cv_zero_v = {model_fit.cv_zero(parameters):.9g}")
    print(f"gm_ms = {parameters['gm'] * 1e3:.6g}")
    print(f"gain_db = {20 * math.log10(parameters['gain']):.6g}")
    print(f"cint_pf = {(parameters['c1'] + parameters['c2']) * 1e12:.6g}")
    print(f"c2b_pf = {parameters['c2b'] * 1e12:.6g}")
    print(f"chold_pf = {parameters['c_hold'] * 1e12:.6g}")
    print(f"chold_high_pf = {parameters['c_hold_high'] * 1e12:.6g}")
    print(f"cout_pf = {parameters['c_out'] * 1e12:.6g}")
    print(f"charge_residual = {residual:.6g}")
    print(f"run_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
