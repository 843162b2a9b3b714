#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# metered.py  channel copy with a supply port per block
# ------------------------------------------------------------------------------
"""Writes a copy of the channel's two assemblies in which every instance that
draws from vdda or vddd gets supply ports of its own, named SUPPLY_INSTANCE
(vdda_xcore, vddd_xd1, ...), brought out as ports of tetrarange_metered in the
order of the instances. Beside the copy it writes the bench's channel
instance, a zero-volt source from the supply to each port, and the control
block that writes the port currents for the post step. The product's files
are only read."""

import argparse
import os
import sys

SUPPLIES = ("vdda", "vddd")


class MeteredError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with their continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeteredError("a continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuit(text, name):
    """(ports, body lines) of one subcircuit."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(words)
    raise MeteredError(f"no subcircuit {name}" if ports is None else f"subcircuit {name} has no .ends")


def split(ports, body, name, inner=None):
    """A subcircuit text with each instance's vdda and vddd made ports of their
    own. inner maps an instance of an already split child to that child's new
    supply ports, which it then passes up."""
    inner = inner or {}
    if not all(supply in ports for supply in SUPPLIES):
        raise MeteredError(f"{name} has no vdda and vddd ports")
    added, lines = [], []
    for words in body:
        instance = words[0].lower()
        if not instance.startswith("x"):
            lines.append(" ".join(words))
            continue
        parameters = [word for word in words[1:] if "=" in word]
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise MeteredError(f"instance {words[0]} of {name} names no cell")
        nodes, cell = positional[:-1], positional[-1]
        if instance in inner:
            child_cell, child_ports = inner[instance]
            nodes = [node for node in nodes if node not in SUPPLIES] + child_ports
            cell = child_cell
            added += child_ports
        else:
            renamed = []
            for node in nodes:
                if node in SUPPLIES:
                    node = f"{node}_{instance}"
                    if node not in added:
                        added.append(node)
                renamed.append(node)
            nodes = renamed
        lines.append(" ".join([words[0]] + nodes + [cell] + parameters))
    if not added:
        raise MeteredError(f"no instance of {name} draws from vdda or vddd")
    kept = [port for port in ports if port not in SUPPLIES]
    new_ports = kept + added
    return new_ports, added, "\n".join([f".subckt {name}_metered {' '.join(new_ports)}"] + lines
                                      + [f".ends {name}_metered"])


def metered(integrator_text, channel_text):
    """SPICE text of integrator_metered and tetrarange_metered, and the list of supply ports."""
    ports, body = subcircuit(integrator_text, "integrator")
    integrator_ports, integrator_added, integrator_deck = split(ports, body, "integrator")
    ports, body = subcircuit(channel_text, "tetrarange")
    found = [words[0].lower() for words in body
             if [word for word in words if "=" not in word][-1] == "integrator"]
    if len(found) != 1:
        raise MeteredError(f"tetrarange holds {len(found)} integrators, not one")
    inner = {found[0]: ("integrator_metered", integrator_added)}
    _, added, channel_deck = split(ports, body, "tetrarange", inner)
    return integrator_deck + "\n\n" + channel_deck + "\n", added


def bench_lines(added):
    """Channel instance, meters and control block of the power-by-block deck."""
    fixed = "vref ibias we hold f1_n f2 f3_n f4_n f5_n f6 sel2 sel1 sel0 strobe decision"
    lines = ["* channel with a zero-volt source on each block's supply",
             f"Xdut 0 {fixed} {' '.join(added)} tetrarange_metered"]
    lines += [f"V{port} {port.split('_')[0]} {port} 0" for port in added]
    saves = ["v(vdda)", "i(vdda)", "v(vddd)", "i(vddd)", "v(f1_n)", "v(rst_n)", "v(we)", "v(ref0)"]
    saves += [f"i(v{port})" for port in added]
    lines += [".save " + " ".join(saves), "", ".control", "run", "let f1n = v(f1_n)", "let rst_n = v(rst_n)",
              "let we = v(we)", "let ref = v(ref0)", "let vdda = v(vdda)", "let vddd = v(vddd)"]
    lines += [f"let {port} = i(v{port})" for port in added]
    lines += ["set wr_singlescale", "set wr_vecnames",
              "wrdata power_blocks.txt vdda i(vdda) vddd i(vddd) f1n rst_n we ref " + " ".join(added), ".endc"]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--circuit", default="circuit")
    options = parser.parse_args(arguments)
    try:
        texts = []
        for name in ("integrator.spice", "tetrarange.spice"):
            path = os.path.join(options.circuit, name)
            if not os.path.isfile(path):
                raise MeteredError(f"no file {path}")
            with open(path) as handle:
                texts.append(handle.read())
        deck, added = metered(*texts)
    except MeteredError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(options.output)), exist_ok=True)
    with open(options.output, "w") as handle:
        handle.write("* metered copy of the channel's assemblies, written by datasheet/metered.py\n")
        handle.write(f"* supply ports: {' '.join(added)}\n")
        handle.write(deck + "\n" + bench_lines(added))
    print(" ".join(added))
    return 0


if __name__ == "__main__":
    sys.exit(main())
