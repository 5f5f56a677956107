#!/usr/bin/env python3
"""Capacitor area of the column."""

import argparse
import os
import re
import sys

DEFAULT_NETLIST = "analog/column.spice"
TARGET_UM2 = 3000.0

MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$")
MOS = re.compile(r"sky130_fd_pr__[np]fet_")
KIT_DEVICE = "sky130_fd_pr__"
ELEMENT_LETTERS = set("abcdefghijklmnopqrstuvwxyz")


class NetlistError(Exception):
    pass


class Subcircuit:

    def __init__(self, name, ports, path):
        self.name = name
        self.ports = ports
        self.path = path
        self.elements = []


def logical_lines(path):
    """Lines of a SPICE file with continuations joined, as (line number, text)."""
    with open(path) as handle:
        raw = handle.read().splitlines()
    lines = []
    for number, text in enumerate(raw, start=1):
        stripped = text.split(";")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return lines


def read_file(path):
    """Subcircuits defined in one file, by lower-case name."""
    if not os.path.isfile(path):
        raise NetlistError(f"missing netlist {path}")
    print(f"reading {path}")
    found = {}
    current = None
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        words = text.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            ports = []
            for word in words[2:]:
                if word == "params:" or "=" in word:
                    break
                ports.append(word)
            current = Subcircuit(words[1], ports, path)
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            found[current.name] = current
            current = None
        elif words[0].startswith("."):
            continue
        elif words[0][0] not in ELEMENT_LETTERS:
            raise NetlistError(f"{where}: cannot read '{text}'")
        elif current is not None:
            current.elements.append((where, words))
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return found


class Library:
    """Subcircuits of the netlist, loaded from NAME.spice beside it when first used."""

    def __init__(self, path):
        self.directory = os.path.dirname(path)
        self.subcircuits = {}
        self.add(path)

    def add(self, path):
        for name, subcircuit in read_file(path).items():
            if name in self.subcircuits:
                raise NetlistError(f"{name} is defined in {self.subcircuits[name].path} and {path}")
            self.subcircuits[name] = subcircuit

    def get(self, name):
        if name not in self.subcircuits:
            path = os.path.join(self.directory, name + ".spice")
            self.add(path)
            if name not in self.subcircuits:
                raise NetlistError(f"{path} does not define {name}")
        return self.subcircuits[name]


def number(value, where, key):
    try:
        return float(value)
    except ValueError:
        raise NetlistError(f"{where}: cannot read {key}={value}") from None


def split_instance(words, where):
    """Nodes, model and parameters of an X or M line."""
    words = [word for word in words if word != "params:"]
    positional = [word for word in words if "=" not in word]
    named = [word for word in words if "=" in word]
    if any("=" not in word for word in words[len(positional):]):
        raise NetlistError(f"{where}: a node follows a parameter")
    if len(positional) < 3:
        raise NetlistError(f"{where}: too few nodes")
    params = {}
    for word in named:
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"{where}: cannot read {word}")
        params[key] = value
    return positional[1:-1], positional[-1], params


def device_area(params, where):
    """w x l times m, in um2."""
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: no {key}")
    area = number(params["w"], where, "w") * number(params["l"], where, "l")
    if "nf" in params and number(params["nf"], where, "nf") != 1:
        raise NetlistError(f"{where}: nf is not handled")
    for key in ("m", "mult"):
        if key in params:
            area *= number(params[key], where, key)
    return area


def count(library, subcircuit, nets, path, totals):
    """Add the MIM and MOS-capacitor area of one instance to totals[0] and totals[1]."""
    for where, words in subcircuit.elements:
        count_element(library, where, words, nets, path, totals)


def count_element(library, where, words, nets, path, totals):
    def net(node):
        if node in nets:
            return nets[node]
        if node in ("0", "gnd"):
            return "0"
        return path + "." + node

    letter = words[0][0]
    if letter not in ("x", "m"):
        return
    nodes, model, params = split_instance(words, where)

    if MIM.match(model):
        if len(nodes) != 2:
            raise NetlistError(f"{where}: a MIM capacitor has two nodes")
        totals[0] += device_area(params, where)
    elif MOS.match(model):
        if len(nodes) != 4:
            raise NetlistError(f"{where}: a MOS device has four nodes")
        drain, gate, source, bulk = (net(node) for node in nodes)
        if drain == source == bulk != gate:
            totals[1] += device_area(params, where)
    elif letter == "m" or model.startswith(KIT_DEVICE + "cap"):
        raise NetlistError(f"{where}: device {model} is not handled")
    elif model.startswith(KIT_DEVICE):
        return
    else:
        child = library.get(model)
        if params:
            raise NetlistError(f"{where}: parameters on a subcircuit instance are not handled")
        if len(nodes) != len(child.ports):
            raise NetlistError(f"{where}: {len(nodes)} nodes for the {len(child.ports)} "
                               f"ports of {model}")
        inner = {port: net(node) for port, node in zip(child.ports, nodes)}
        count(library, child, inner, path + "." + words[0], totals)


def measure(netlist, top=None):
    """Rows of (instance, subcircuit, MIM um2, MOS um2), one for each block of the top cell."""
    if top is None:
        top = os.path.splitext(os.path.basename(netlist))[0]
    library = Library(netlist)
    cell = library.get(top.lower())
    nets = {port: port for port in cell.ports}

    # one row a subcircuit instance, and one for devices placed in the top cell itself
    rows = []
    own = [0.0, 0.0]
    for where, words in cell.elements:
        model = split_instance(words, where)[1] if words[0][0] == "x" else ""
        if model and not model.startswith(KIT_DEVICE):
            totals = [0.0, 0.0]
            count_element(library, where, words, nets, top, totals)
            rows.append((words[0], model, totals[0], totals[1]))
        else:
            count_element(library, where, words, nets, top, own)
    if own[0] or own[1]:
        rows.append(("(top)", top, own[0], own[1]))
    return rows


def table(rows):
    lines = [f"{'block':<10} {'subcircuit':<14} {'mim_um2':>10} {'mos_cap_um2':>12} "
             f"{'total_um2':>10}"]
    mim_sum = sum(row[2] for row in rows)
    mos_sum = sum(row[3] for row in rows)
    for instance, model, mim, mos in rows:
        lines.append(f"{instance:<10} {model:<14} {mim:10.1f} {mos:12.1f} {mim + mos:10.1f}")
    lines.append(f"{'total':<10} {'':<14} {mim_sum:10.1f} {mos_sum:12.1f} "
                 f"{mim_sum + mos_sum:10.1f}")
    total = mim_sum + mos_sum
    if total < TARGET_UM2:
        lines.append(f"{TARGET_UM2 - total:.1f} um2 under the {TARGET_UM2:.0f} um2 target")
    else:
        lines.append(f"{total - TARGET_UM2:.1f} um2 over the {TARGET_UM2:.0f} um2 target")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="MIM and MOS-capacitor area of a netlist")
    parser.add_argument("netlist", nargs="?", default=DEFAULT_NETLIST)
    parser.add_argument("--top", help="top subcircuit (default: the file's name)")
    args = parser.parse_args(argv)
    try:
        rows = measure(args.netlist, args.top)
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"error: no blocks found under {args.netlist}", file=sys.stderr)
        return 1
    print("\n".join(table(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
