"""Device voltages against the kit's model-card ratings, from a transient's node voltages."""

import re

import numpy as np

# model-card ratings, volts
RATINGS = {
    "sg13_lv_nmos": {"vgs": 1.6, "vds": 1.6, "vgd": 1.6},
    "sg13_lv_pmos": {"vgs": 1.6, "vds": 1.6, "vgd": 1.6},
    "sg13_hv_nmos": {"vgs": 3.0, "vds": 3.0, "vgd": 3.0},
    "sg13_hv_pmos": {"vgs": 3.0, "vds": 3.0, "vgd": 3.0},
    "npn13g2": {"vce": 1.6},
}


class RatingError(ValueError):
    """A netlist or waveform that the check cannot use."""


def _lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    """{name: (ports, devices)} where devices are (name, model, terminals)."""
    cells, current = {}, None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            current = None
        elif current and head.startswith("x"):
            model_at = next((i for i, w in enumerate(words) if w.lower() in RATINGS), None)
            if model_at is None:
                continue
            model = words[model_at].lower()
            terminals = [w.lower() for w in words[1:model_at]]
            needed = 3 if model == "npn13g2" else 4
            if len(terminals) < needed:
                raise RatingError(f"{current}: {words[0]} has {len(terminals)} terminals")
            cells[current][1].append((head, model, terminals))
    return cells


def flatten(cells, instances):
    """Devices of the top-level instances with deck node names.

    instances is a list of (instance, cell, nodes); a cell's internal node n
    becomes instance.n, as ngspice names it.
    """
    devices = []
    for instance, cell, nodes in instances:
        instance, cell = instance.lower(), cell.lower()
        if cell not in cells:
            raise RatingError(f"cell {cell} is not in the netlist")
        ports, members = cells[cell]
        if len(ports) != len(nodes):
            raise RatingError(f"{instance}: {len(nodes)} nodes for {len(ports)} ports of {cell}")
        mapping = dict(zip(ports, [n.lower() for n in nodes]))
        for name, model, terminals in members:
            mapped = [mapping.get(t, f"{instance}.{t}") for t in terminals]
            devices.append((f"{instance}.{name}", model, mapped))
    return devices


def _volts(waves, node):
    if node in ("0", "gnd"):
        return 0.0
    if node not in waves:
        raise RatingError(f"node {node} was not saved")
    return np.asarray(waves[node], dtype=float)


def stresses(devices, waves):
    """Largest magnitude of each rated voltage: list of (device, model, quantity, volts, limit)."""
    found = []
    for name, model, terminals in devices:
        if model == "npn13g2":
            collector, _, emitter = terminals[:3]
            pairs = {"vce": (collector, emitter)}
        else:
            drain, gate, source = terminals[:3]
            pairs = {"vgs": (gate, source), "vds": (drain, source), "vgd": (gate, drain)}
        for quantity, (plus, minus) in pairs.items():
            value = np.max(np.abs(_volts(waves, plus) - _volts(waves, minus)))
            if not np.isfinite(value):
                raise RatingError(f"{name}: non-finite {quantity}")
            found.append((name, model, quantity, float(value), RATINGS[model][quantity]))
    if not found:
        raise RatingError("no rated device")
    return found


def over(found):
    """The stresses above their rating, largest excess first."""
    return sorted((s for s in found if s[3] > s[4]), key=lambda s: s[4] - s[3])


def worst(found, model, quantity):
    """Largest stress of one quantity on one model, or None."""
    chosen = [s for s in found if s[1] == model and s[2] == quantity]
    return max(chosen, key=lambda s: s[3]) if chosen else None


def instance_lines(text, cells):
    """Top-level instances of the given cells in a deck, as (instance, cell, nodes)."""
    result = []
    inside = False
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif not inside and head.startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            if plain and plain[-1].lower() in cells:
                result.append((words[0], plain[-1], plain[:-1]))
    return result
