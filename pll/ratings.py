"""Device voltages against the limits in each device's own model card in the kit."""

import functools
import os
import re
from pathlib import Path

import numpy as np

# model card of each rated device, in the kit's ngspice model folder
CARDS = {
    "sg13_lv_nmos": "sg13g2_moslv_mod.lib",
    "sg13_lv_pmos": "sg13g2_moslv_mod.lib",
    "sg13_hv_nmos": "sg13g2_moshv_mod.lib",
    "sg13_hv_pmos": "sg13g2_moshv_mod.lib",
    "npn13g2": "sg13g2_hbt_mod.lib",
}

# terminal pairs, (plus, minus) by terminal letter
MOS_PAIRS = {"vgs": ("g", "s"), "vgd": ("g", "d"), "vgb": ("g", "b"),
             "vds": ("d", "s"), "vdb": ("d", "b"), "vsb": ("s", "b")}
NPN_PAIRS = {"vbe": ("b", "e"), "vce": ("c", "e"), "vbc": ("b", "c")}
NPN_OPTIONAL = ("vbc",)

# The hv card gives drain-bulk and source-bulk the lv figure of 1.6 V, below the hv module's
# own 3.3 V supply, so these pairs are held to the supply and every device over the card is
# listed apart.
SUPPLY_HELD = ("vdb", "vsb")
SUPPLY_BOUND = ("vds", "vdb", "vsb")

# A node tied to a supply reads a few units in the last place above it in the raw file.
ROUNDING = 1e-6


class RatingError(ValueError):
    """A netlist, model card or waveform that the check cannot use."""


def _lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def is_hv(model):
    return model.startswith("sg13_hv_")


# Model cards

def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RatingError("PDK_ROOT is not set, so the model cards cannot be read")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def _card_text(folder, name, seen):
    """A card file with the files it includes, each once."""
    path = (folder / name).resolve()
    if path in seen:
        return ""
    seen.add(path)
    if not path.is_file():
        raise RatingError(f"model card {path} not found")
    text = path.read_text(errors="replace")
    parts = [text]
    for match in re.finditer(r"^\s*\.include\s+\"?([^\s\"]+)\"?", text, re.IGNORECASE | re.MULTILINE):
        parts.append(_card_text(path.parent, match.group(1), seen))
    return "\n".join(parts)


def _models(lines):
    """{model name: {parameter: text}} of every .model in the lines."""
    models = {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".model" and len(words) >= 3:
            pairs = re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", " ".join(words[3:]))
            models.setdefault(words[1].lower(), {}).update({k.lower(): v for k, v in pairs})
    return models


def device_limits(text, device):
    """{quantity: volts} of one device from the *_max entries of the models that its
    subcircuit calls; where several models are called, the lowest figure of each."""
    lines = _lines(text)
    models = _models(lines)
    body, inside = [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == device:
            inside = True
        elif head == ".ends" and inside:
            break
        elif inside:
            body.append(words)
    if not body:
        raise RatingError(f"no subcircuit {device} in its model card")
    called = {w.lower() for words in body if not words[0].startswith(".") for w in words[1:]}
    used = [models[name] for name in sorted(called & models.keys())]
    if not used:
        raise RatingError(f"{device}: its subcircuit calls no model of the card")
    pairs = NPN_PAIRS if device == "npn13g2" else MOS_PAIRS
    limits = {}
    for quantity in pairs:
        key = f"{quantity}_max"
        figures = [params[key] for params in used if key in params]
        if not figures:
            if quantity in NPN_OPTIONAL:
                continue
            raise RatingError(f"{device}: the card gives no {key}")
        try:
            values = [float(figure) for figure in figures]
        except ValueError as err:
            raise RatingError(f"{device}: {key} is not a number in the card ({err})") from err
        if not all(np.isfinite(v) and v > 0 for v in values):
            raise RatingError(f"{device}: {key} of {figures} in the card")
        limits[quantity] = min(values)
    return limits


@functools.lru_cache(maxsize=None)
def _card_limits(folder):
    folder = Path(folder)
    texts = {}
    result = {}
    for device, name in CARDS.items():
        if name not in texts:
            texts[name] = _card_text(folder, name, set())
        result[device] = device_limits(texts[name], device)
    return result


def card_limits(folder=None):
    """{device: {quantity: volts}} from the kit's model cards."""
    return _card_limits(str(folder if folder is not None else kit_models()))


def hv_supply_from_env():
    value = os.environ.get("SIGNOFF_VDD33")
    if not value:
        raise RatingError("SIGNOFF_VDD33 is not set, so the hv supply of the corner is not known")
    try:
        volts = float(value)
    except ValueError as err:
        raise RatingError(f"SIGNOFF_VDD33 of {value!r}") from err
    if not 2.0 < volts < 4.0:
        raise RatingError(f"hv supply of {volts} V")
    return volts


# Netlist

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
            model_at = next((i for i, w in enumerate(words) if w.lower() in CARDS), None)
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


def _terminals(model, nodes):
    if model == "npn13g2":
        return {"c": nodes[0], "b": nodes[1], "e": nodes[2]}
    return dict(zip("dgsb", nodes[:4]))


# Check

def stresses(devices, waves, hv_supply=None, limits=None):
    """Largest magnitude of every rated terminal pair: list of (device, model, quantity,
    volts, limit).

    limit is the card's, except hv drain-bulk and source-bulk, which are held to hv_supply
    (vdd33 of the corner, from SIGNOFF_VDD33 when not given).
    """
    limits = card_limits() if limits is None else limits
    held = None
    found = []
    for name, model, nodes in devices:
        if model not in limits:
            raise RatingError(f"{name}: no card limits for {model}")
        terminal = _terminals(model, nodes)
        pairs = NPN_PAIRS if model == "npn13g2" else MOS_PAIRS
        for quantity, (plus, minus) in pairs.items():
            if quantity not in limits[model]:
                if model == "npn13g2" and quantity in NPN_OPTIONAL:
                    continue
                raise RatingError(f"{name}: no {quantity} limit for {model}")
            value = np.max(np.abs(_volts(waves, terminal[plus]) - _volts(waves, terminal[minus])))
            if not np.isfinite(value):
                raise RatingError(f"{name}: non-finite {quantity}")
            limit = limits[model][quantity]
            if is_hv(model) and quantity in SUPPLY_HELD:
                if held is None:
                    held = hv_supply_from_env() if hv_supply is None else float(hv_supply)
                limit = held
            found.append((name, model, quantity, float(value), limit))
    if not found:
        raise RatingError("no rated device")
    return found


def over(found):
    """The stresses above their limit, largest excess first."""
    return sorted((s for s in found if s[3] > s[4] + ROUNDING), key=lambda s: s[4] - s[3])


def worst(found, model, quantity):
    """Largest stress of one quantity on one model, or None."""
    chosen = [s for s in found if s[1] == model and s[2] == quantity]
    return max(chosen, key=lambda s: s[3]) if chosen else None


def over_card(found, limits=None):
    """hv drain-bulk and source-bulk stresses above the card's own figure, which the check
    holds to the supply instead, largest first: list of (device, model, quantity, volts, card)."""
    limits = card_limits() if limits is None else limits
    chosen = [(name, model, quantity, volts, limits[model][quantity])
              for name, model, quantity, volts, _ in found
              if is_hv(model) and quantity in SUPPLY_HELD and volts > limits[model][quantity] + ROUNDING]
    return sorted(chosen, key=lambda s: s[4] - s[3])


def supply_bound(stress, hv_supply):
    """True for an hv drain-source, drain-bulk or source-bulk stress over its limit by no
    more than the supply itself: the supply exceeds the card, not the circuit."""
    name, model, quantity, volts, limit = stress
    return is_hv(model) and quantity in SUPPLY_BOUND and limit + ROUNDING < volts <= hv_supply + ROUNDING


def report(found, hv_supply, limits=None):
    """Printable lines: the worst of every pair on every model, then the stresses over their
    limit, those over it only because the supply exceeds the card, and the hv bulk stresses
    over the card's own figure."""
    lines = []
    for model in CARDS:
        for quantity in (NPN_PAIRS if model == "npn13g2" else MOS_PAIRS):
            top = worst(found, model, quantity)
            if top:
                lines.append(f"{model.replace('sg13_', '')}_{quantity}_max_v = {top[3]:.3f}")
                lines.append(f"  ({top[0]}, limit {top[4]:g} V)")
    excess = over(found)
    bound = [s for s in excess if supply_bound(s, hv_supply)]
    other = [s for s in excess if not supply_bound(s, hv_supply)]
    lines.append(f"rating_violations = {len(other)}")
    lines += [f"  {name} {quantity} {volts:.3f} V over {limit:g} V" for name, _, quantity, volts, limit in other]
    lines.append(f"rating_supply_bound = {len(bound)}")
    lines += [f"  {name} {quantity} {volts:.3f} V over {limit:g} V, within vdd33 of {hv_supply:g} V"
              for name, _, quantity, volts, limit in bound]
    listed = over_card(found, limits)
    lines.append(f"hv_bulk_over_card = {len(listed)}")
    lines += [f"  {name} {quantity} {volts:.3f} V over the card's {card:g} V"
              for name, _, quantity, volts, card in listed]
    return lines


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
