# ---------------------------------------------------------------------------
# noise.py -- device noise of a .noise run, poly resistors by block
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

from carlumo.measure import MeasureError, read_text

TOTAL      = "onoise_total"
SUM_ERROR  = 0.01           # devices against the total, share of its power
POLY       = "sky130_fd_pr__res_high_po"
VALUE_LINE = re.compile(r"^(\S+) = (\S+)$")


# ---------------------------------------------------------------------------
# Integrated noise of each device
# ---------------------------------------------------------------------------

def read_totals(path):
    """The integrated noise of a run, as ngspice prints it: "name = value" lines."""
    return read_totals_text(read_text(path), Path(path).name)


def read_totals_text(text, name="totals"):
    """read_totals on text already read."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = VALUE_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{name}: line {number} is not \"name = value\"")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{name}: line {number} is not numeric") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{name}: line {number} holds {match.group(2)}")
        values[match.group(1).lower()] = value
    if TOTAL not in values:
        raise MeasureError(f"{name}: no {TOTAL}")
    return values


def device_noise(values):
    """Output noise of each device in V rms, with the total, from read_totals.

    ngspice adds each device's own sources (its thermal, 1/f and other parts) under
    names that extend the device's, so only names that extend no other are devices.
    The devices must add up to the total in power.
    """
    total = values[TOTAL]
    if total <= 0:
        raise MeasureError(f"{TOTAL} is {total:.3g}")
    names = {}
    for name, value in values.items():
        if name.startswith(TOTAL) and name != TOTAL:
            names[name[len(TOTAL) + 1:]] = value
    if not names:
        raise MeasureError("no device noise: the run was made without a device summary")

    devices = {}
    for name, value in names.items():
        parent = name
        while True:
            cut = max(parent.rfind("."), parent.rfind("_"))
            if cut <= 0:
                break
            parent = parent[:cut]
            if parent in names:
                break
        if parent == name or parent not in names:
            devices[name] = value

    added = sum(value ** 2 for value in devices.values())
    if abs(added - total ** 2) > SUM_ERROR * total ** 2:
        raise MeasureError(f"the devices add up to {math.sqrt(added):.4g} V rms, "
                           f"the total is {total:.4g} V rms")
    return total, devices


def instance_path(device):
    """The instance path of a device name such as r.xdut.xcore.x4.x0.rbody."""
    if len(device) > 2 and device[1] == ".":
        return device[2:]
    return device


# ---------------------------------------------------------------------------
# Poly resistors of a netlist
# ---------------------------------------------------------------------------

def _cards(text):
    cards = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line.strip())
    return [card.lower().split() for card in cards]


def read_subcircuits(text):
    """Subcircuits of a netlist: {name: (ports, [(instance, nets, cell)])}."""
    cells, current = {}, None
    for fields in _cards(text):
        if fields[0] == ".subckt":
            ports = [field for field in fields[2:] if "=" not in field]
            current = cells[fields[1]] = (ports, [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0].startswith("x"):
            names = [field for field in fields[1:] if "=" not in field]
            if not names:
                raise MeasureError(f"instance {fields[0]} names no cell")
            current[1].append((fields[0], names[:-1], names[-1]))
    return cells


def leaf_instances(cells, top):
    """Every instance of a cell that the netlist does not define, flattened from top.

    Returns (path, nets, cell), where nets are top's port names or paths of inner nets.
    """
    if top not in cells:
        raise MeasureError(f"the netlist holds no subcircuit {top}")

    found = []

    def walk(name, prefix, binding, depth):
        if depth > 20:
            raise MeasureError(f"subcircuit {name} nests too deeply")
        for instance, nets, cell in cells[name][1]:
            outer = [binding.get(net, prefix + net) for net in nets]
            if cell in cells:
                ports = cells[cell][0]
                if len(ports) != len(outer):
                    raise MeasureError(f"{prefix}{instance} gives {len(outer)} nets to "
                                       f"{cell}, which has {len(ports)} ports")
                walk(cell, f"{prefix}{instance}.", dict(zip(ports, outer)), depth + 1)
            else:
                found.append((prefix + instance, outer, cell))

    walk(top, "", {net: net for net in cells[top][0]}, 0)
    return found


def poly_groups(text, top, groups):
    """Poly resistors of top grouped by the port net that their string touches.

    groups maps a group's name to a port net. Resistors joined end to end form a
    string, and a string belongs to the group whose net it touches. A string that
    touches none is "other", one that touches two is an error.
    """
    leaves = leaf_instances(read_subcircuits(text), top)
    resistors = [(path, nets[:2]) for path, nets, cell in leaves
                 if cell.startswith(POLY)]
    if not resistors:
        raise MeasureError(f"{top} holds no {POLY} resistor")

    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for _, (first, second) in resistors:
        parent[root(first)] = root(second)

    owner = {}
    for group, net in groups.items():
        key = root(net.lower())
        if key in owner:
            raise MeasureError(f"one resistor string touches both {owner[key]} and {group}")
        owner[key] = group
    return {path: owner.get(root(nets[0]), "other") for path, nets in resistors}
