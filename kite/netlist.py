"""Readers of the converter's netlists and of the kit's cap_cmim mismatch model."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

BITS = 10
ANALOG_NETLIST = Path(__file__).resolve().parents[1] / "spice" / "analog.sp"  # kite_analog, for the top-plate wires
KIT_MISMATCH_LIB = "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"
BIT_CELL = "kite_cdac_bit"
ARRAY_CELL = "kite_cdac"
ANALOG_CELL = "kite_analog"
COMPARATOR_CELL = "kite_comparator"
KIT_CAPACITOR = "cap_cmim"
KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    """A netlist or kit file that cannot be read as the converter's."""


# SPICE TEXT
_SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?([a-z]*)$")


def spice_number(text, where="value"):
    """A SPICE number such as 1.15u, 40f or {512}; expressions are refused."""
    value = text.strip().strip("'\"")
    if value.startswith("{") and value.endswith("}"):
        value = value[1:-1].strip()
    match = _NUMBER.match(value.lower())
    if not match or match.group(2) == "mil":
        raise NetlistError(f"{where}: cannot read {text!r} as a number")
    number = float(match.group(1)) * _SCALES.get(match.group(2), 1.0)
    if not math.isfinite(number):
        raise NetlistError(f"{where}: {text!r} is not finite")
    return number


def spice_count(text, where="count"):
    value = spice_number(text, where)
    if value != round(value) or value < 1:
        raise NetlistError(f"{where}: {text!r} is not a positive whole number")
    return int(round(value))


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    lines: list  # (file:line, lower-case words)


def _logical_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from error
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def _split_parameters(tokens):
    """Nodes and names before the first name=value, and the parameters after it."""
    words = re.sub(r"\s*=\s*", "=", " ".join(tokens)).split()
    positional, parameters = [], {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        elif parameters:
            raise NetlistError(f"{word!r} after the parameters")
        else:
            positional.append(word)
    return positional, parameters


def _master(tokens):
    """The subcircuit that an X line instantiates: its last word before any name=value."""
    last = None
    for word in re.sub(r"\s*=\s*", "=", " ".join(tokens[1:])).split():
        if "=" in word:
            break
        last = word
    return last


def read_subcircuits(*paths):
    """Every .subckt of the files, by lower-case name."""
    cells = {}
    for path in paths:
        current = None
        for number, line in _logical_lines(path):
            where = f"{path}:{number}"
            lowered = line.lower()
            if lowered.startswith(".subckt"):
                try:
                    positional, defaults = _split_parameters(line.split()[1:])
                except NetlistError as error:
                    raise NetlistError(f"{where}: {error}") from None
                if not positional:
                    raise NetlistError(f"{where}: .subckt without a name")
                current = Subcircuit(positional[0].lower(), [p.lower() for p in positional[1:]], defaults, [])
                cells[current.name] = current
            elif lowered.startswith(".ends"):
                current = None
            elif current is not None and not lowered.startswith("."):
                current.lines.append((where, line.lower().split()))
    return cells


def _cell(cells, name, paths):
    if name not in cells:
        shown = ", ".join(str(path) for path in paths)
        raise NetlistError(f"{shown}: no subcircuit {name}")
    return cells[name]


def _instances(cell, master):
    """(where, nodes, parameters) of every X line in `cell` that instantiates `master`."""
    found = []
    for where, tokens in cell.lines:
        if not tokens[0].startswith("x") or _master(tokens) != master:
            continue
        try:
            positional, parameters = _split_parameters(tokens[1:])
        except NetlistError as error:
            raise NetlistError(f"{where}: {error}") from None
        if positional and positional[-1] == master:
            found.append((where, positional[:-1], parameters))
    return found


# ARRAYS
@dataclass(frozen=True)
class Array:
    """One side's array as drawn in the netlist; sizes in metres."""

    units: tuple  # bits 0 to 9
    unit_width: float
    unit_length: float
    dummy_units: int
    dummy_width: float
    dummy_length: float
    top_wire: float  # F on TOP inside the array cell, to nets that hold still during a trial
    bit_wiring: tuple = (0.0,) * BITS  # F from each bit's bottom plate to TOP outside its units
    dummy_wiring: float = 0.0


def read_array(*paths):
    """The kite_cdac array of the netlist files: bit units, cap_cmim sizes, dummy and top wires.

    The schematic holds one kite_cdac_bit a bit. An extracted array is flat, and each unit is
    put to its bit through the bottom plate's driver and the data inverter that drives it.
    """
    cells = read_subcircuits(*paths)
    array = _cell(cells, ARRAY_CELL, paths)
    if BIT_CELL not in cells:
        return _read_flat_array(array)
    bit = cells[BIT_CELL]

    # one bit
    if "top" not in bit.ports or "d" not in bit.ports:
        raise NetlistError(f"{BIT_CELL} has no TOP or D port")
    capacitors = [entry for entry in _instances(bit, KIT_CAPACITOR) if entry[1][:1] == ["top"]]
    if len(capacitors) != 1:
        raise NetlistError(f"{BIT_CELL}: {len(capacitors)} {KIT_CAPACITOR} on TOP, expected 1")
    where, _, parameters = capacitors[0]
    unit_width, unit_length = _capacitor_size(where, parameters)
    multiplier = parameters.get("m", "1").strip("'\"").replace(" ", "")

    # bits by their data pin
    top_port = "top"
    units = {}
    for where, nodes, parameters in _instances(array, BIT_CELL):
        if len(nodes) != len(bit.ports):
            raise NetlistError(f"{where}: {len(nodes)} nodes, {BIT_CELL} has {len(bit.ports)} ports")
        pins = dict(zip(bit.ports, nodes))
        match = re.fullmatch(r"d(\d+)", pins["d"])
        if not match or pins["d"] not in array.ports or int(match.group(1)) >= BITS:
            raise NetlistError(f"{where}: data pin on {pins['d']}, not one of D9 to D0")
        index = int(match.group(1))
        if pins["top"] != top_port:
            raise NetlistError(f"{where}: bit {index} is not on TOP")
        if index in units:
            raise NetlistError(f"{where}: a second instance of bit {index}")
        if "units" not in parameters:
            raise NetlistError(f"{where}: bit {index} gives no units")
        units[index] = _bit_units(multiplier, spice_count(parameters["units"], f"{where}: units"), where)
    missing = [index for index in range(BITS) if index not in units]
    if missing:
        raise NetlistError(f"{ARRAY_CELL}: no instance of bit {', '.join(map(str, missing))}")

    # dummy and wires
    dummies = [entry for entry in _instances(array, KIT_CAPACITOR) if entry[1][:1] == [top_port]]
    if len(dummies) != 1:
        raise NetlistError(f"{ARRAY_CELL}: {len(dummies)} dummy {KIT_CAPACITOR} on TOP, expected 1")
    where, _, parameters = dummies[0]
    dummy_width, dummy_length = _capacitor_size(where, parameters)
    dummy_units = spice_count(parameters.get("m", "1"), f"{where}: m")
    top_wire = 0.0
    for where, tokens in array.lines:
        if tokens[0].startswith("c") and top_port in tokens[1:3]:
            if len(tokens) < 4 or tokens[1] == tokens[2]:
                raise NetlistError(f"{where}: cannot read the capacitor {' '.join(tokens)!r}")
            top_wire += spice_number(tokens[3], where)

    return Array(
        tuple(units[index] for index in range(BITS)),
        unit_width,
        unit_length,
        dummy_units,
        dummy_width,
        dummy_length,
        top_wire,
    )


def _read_flat_array(array):
    top = "top"
    if top not in array.ports:
        raise NetlistError(f"{ARRAY_CELL} has no TOP port")

    # units on TOP by bottom-plate net
    plates = {}
    for where, nodes, parameters in _instances(array, KIT_CAPACITOR):
        if len(nodes) != 2:
            raise NetlistError(f"{where}: {KIT_CAPACITOR} with {len(nodes)} nodes")
        if top not in nodes or nodes[0] == nodes[1]:
            continue
        bottom = nodes[1] if nodes[0] == top else nodes[0]
        count = spice_count(parameters.get("m", "1"), f"{where}: m")
        plates.setdefault(bottom, []).append((where, count, _capacitor_size(where, parameters)))
    if not plates:
        raise NetlistError(f"{ARRAY_CELL}: no {KIT_CAPACITOR} on TOP")

    # channel neighbours: for each net, the (gate, other side) of every MOS that it ends
    channels = {}
    for master in KIT_MOS:
        for where, nodes, _ in _instances(array, master):
            if len(nodes) != 4:
                raise NetlistError(f"{where}: {master} with {len(nodes)} nodes")
            drain, gate, source, _ = nodes
            channels.setdefault(drain, []).append((gate, source))
            channels.setdefault(source, []).append((gate, drain))

    # bit of each bottom plate, two channel hops from its data port
    owner = {}
    for bottom in plates:
        neighbours = channels.get(bottom, [])
        data = set()
        for gate, _ in neighbours:
            for inverter_gate, _ in channels.get(gate, []):
                match = re.fullmatch(r"d(\d+)", inverter_gate)
                if match and inverter_gate in array.ports and int(match.group(1)) < BITS:
                    data.add(int(match.group(1)))
        is_dummy = any(other == "vdum" for _, other in neighbours)
        if len(data) == 1 and not is_dummy:
            owner[bottom] = data.pop()
        elif is_dummy and not data:
            owner[bottom] = "dummy"
        else:
            raise NetlistError(f"{ARRAY_CELL}: bottom plate {bottom} is driven by {sorted(data) or 'no data bit'}"
                               + (" and VDUM" if is_dummy else ""))

    # units and sizes
    units = [0] * BITS
    dummy_units = 0
    sizes = set()
    for bottom, entries in plates.items():
        for where, count, size in entries:
            sizes.add(size)
            if owner[bottom] == "dummy":
                dummy_units += count
            else:
                units[owner[bottom]] += count
    if len(sizes) != 1:
        raise NetlistError(f"{ARRAY_CELL}: units of {len(sizes)} sizes on TOP")
    missing = [index for index in range(BITS) if units[index] == 0]
    if missing:
        raise NetlistError(f"{ARRAY_CELL}: no unit of bit {', '.join(map(str, missing))}")
    if dummy_units == 0:
        raise NetlistError(f"{ARRAY_CELL}: no dummy unit on TOP")

    # extracted wiring on TOP
    bit_wiring = [0.0] * BITS
    dummy_wiring = 0.0
    top_wire = 0.0
    for where, tokens in array.lines:
        if not tokens[0].startswith("c") or top not in tokens[1:3]:
            continue
        if len(tokens) < 4 or tokens[1] == tokens[2]:
            raise NetlistError(f"{where}: cannot read the capacitor {' '.join(tokens)!r}")
        other = tokens[2] if tokens[1] == top else tokens[1]
        value = spice_number(tokens[3], where)
        if owner.get(other) == "dummy":
            dummy_wiring += value
        elif other in owner:
            bit_wiring[owner[other]] += value
        else:
            top_wire += value

    width, length = sizes.pop()
    return Array(tuple(units), width, length, dummy_units, width, length, top_wire, tuple(bit_wiring), dummy_wiring)


def _capacitor_size(where, parameters):
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"{where}: {KIT_CAPACITOR} without w and l")
    width = spice_number(parameters["w"], f"{where}: w")
    length = spice_number(parameters["l"], f"{where}: l")
    if width <= 0 or length <= 0:
        raise NetlistError(f"{where}: {KIT_CAPACITOR} of {width} by {length} m")
    return width, length


def _bit_units(multiplier, units, where):
    if multiplier in ("{units}", "units"):
        return units
    return spice_count(multiplier, f"{where}: m of the bit capacitor")


# TOP-PLATE WIRES
@dataclass(frozen=True)
class TopWires:
    p: float  # F on TOPP
    n: float  # F on TOPN


def read_top_wires(analog, *cells_paths):
    """Wire estimates on TOPP and TOPN in kite_analog, after checking how the arrays are wired.

    The P array must hold its dummy at VREFN and the N array at VREFP, and the comparator must
    take TOPN on INP, because the model's threshold and offset sign rest on that wiring.
    """
    paths = (analog, *cells_paths)
    cells = read_subcircuits(*paths)
    top = _cell(cells, ANALOG_CELL, paths)
    array = _cell(cells, ARRAY_CELL, paths)
    comparator = _cell(cells, COMPARATOR_CELL, paths)

    plates = {}
    for where, nodes, _ in _instances(top, ARRAY_CELL):
        if len(nodes) != len(array.ports):
            raise NetlistError(f"{where}: {len(nodes)} nodes, {ARRAY_CELL} has {len(array.ports)} ports")
        pins = dict(zip(array.ports, nodes))
        side = {pins["vrefn"]: "p", pins["vrefp"]: "n"}.get(pins["vdum"])
        if side is None or side in plates:
            raise NetlistError(f"{where}: dummy on {pins['vdum']}, expected one array on each reference")
        plates[side] = pins["top"]
    if set(plates) != {"p", "n"}:
        raise NetlistError(f"{ANALOG_CELL}: {len(plates)} arrays, expected a P and an N array")

    comparators = _instances(top, COMPARATOR_CELL)
    if len(comparators) != 1:
        raise NetlistError(f"{ANALOG_CELL}: {len(comparators)} comparators, expected 1")
    where, nodes, _ = comparators[0]
    pins = dict(zip(comparator.ports, nodes))
    if (pins.get("inp"), pins.get("inn")) != (plates["n"], plates["p"]):
        raise NetlistError(f"{where}: comparator INP and INN are not on the N and P top plates")

    wires = {"p": 0.0, "n": 0.0}
    for where, tokens in top.lines:
        if not tokens[0].startswith("c"):
            continue
        for side, plate in plates.items():
            if plate in tokens[1:3]:
                if len(tokens) < 4 or tokens[1] == tokens[2]:
                    raise NetlistError(f"{where}: cannot read the capacitor {' '.join(tokens)!r}")
                wires[side] += spice_number(tokens[3], where)
    return TopWires(wires["p"], wires["n"])


# CAP_CMIM MISMATCH
def read_matching_coefficient(path=None):
    """Relative sigma of a 1 um2 cap_cmim, from the kit's mismatch model.

    The cap_cmim subcircuit of the kit's capacitors_mod_mismatch.lib draws cap_carea_mm = agauss(1, A, 1) and scales the capacitor by
    1 + (cap_carea_mm - 1) / sqrt(l w / 1 um2), so a capacitor's sigma is A / sqrt(area).
    """
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise NetlistError("PDK_ROOT is not set, so the kit's cap_cmim mismatch model cannot be read")
        path = Path(root) / KIT_MISMATCH_LIB
    source = _subcircuit_text(path, KIT_CAPACITOR)

    draw = re.search(r"cap_carea_mm\s*=\s*'?\s*agauss\s*\(([^,]*),([^,]*),(.*)\)\s*'?\s*$", source, re.MULTILINE)
    if not draw:
        raise NetlistError(f"{path}: {KIT_CAPACITOR} has no agauss draw of cap_carea_mm")
    nominal = spice_number(draw.group(1), f"{path}: agauss nominal")
    variation = spice_number(draw.group(2), f"{path}: agauss variation")
    sigmas = draw.group(3).replace(" ", "")
    if sigmas not in ("(mm_ok!=1?0:1)", "1"):
        raise NetlistError(f"{path}: agauss sigma argument {draw.group(3).strip()!r} is not read")
    if nominal != 1 or variation <= 0:
        raise NetlistError(f"{path}: agauss({nominal}, {variation}, ...) is not a relative draw about 1")

    scaled = re.search(r"scale\s*=\s*'([^']*)'", source)
    if not scaled or scaled.group(1).replace(" ", "") != "(1+(cap_carea_mm-1)/sqrt(l*w*1e12))":
        raise NetlistError(f"{path}: {KIT_CAPACITOR} does not scale by 1 + (cap_carea_mm - 1)/sqrt(l w / 1 um2)")
    return variation


def _subcircuit_text(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from error
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NetlistError(f"{path}: no subcircuit {name}")
    return match.group(1)
