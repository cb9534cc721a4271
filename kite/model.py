"""Transitions of the kite converter from the charge balance of its two arrays, in 10-bit LSB.

read_array and drawn_sides read the arrays from the netlists, transitions places x(c) for given
sides, comparator offset and references, and top_plate_to_lsb refers a voltage at the comparator
input to x. Capacitances are in farads and voltages in volts, and a ModelError is raised for
anything that the model cannot read or solve.
"""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BITS = 10
DAC_MAX = (1 << BITS) - 1
SPAN_V = 1.6  # differential input from dark to full well
LSB_V = SPAN_V / (1 << BITS)
MID_SCALE = 1 << (BITS - 1)  # x at zero differential input

# cmim_core of the kit: CJ = cap_carea (1.5 fF/um2 at cap_typ) and CJSW = 40 aF/um
AREA_CAPACITANCE = 1.5e-3  # F/m2
PERIMETER_CAPACITANCE = 40e-12  # F/m

ANALOG_NETLIST = Path(__file__).resolve().parents[1] / "spice" / "analog.sp"  # kite_analog, for the top-plate wires
KIT_MISMATCH_LIB = "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"
BIT_CELL = "kite_cdac_bit"
ARRAY_CELL = "kite_cdac"
ANALOG_CELL = "kite_analog"
COMPARATOR_CELL = "kite_comparator"
KIT_CAPACITOR = "cap_cmim"


class ModelError(ValueError):
    """A netlist, kit file or figure that the model cannot use."""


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
        raise ModelError(f"{where}: cannot read {text!r} as a number")
    number = float(match.group(1)) * _SCALES.get(match.group(2), 1.0)
    if not math.isfinite(number):
        raise ModelError(f"{where}: {text!r} is not finite")
    return number


def spice_count(text, where="count"):
    value = spice_number(text, where)
    if value != round(value) or value < 1:
        raise ModelError(f"{where}: {text!r} is not a positive whole number")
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
        raise ModelError(f"{path}: cannot read ({error.strerror})") from error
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
            raise ModelError(f"{word!r} after the parameters")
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
                except ModelError as error:
                    raise ModelError(f"{where}: {error}") from None
                if not positional:
                    raise ModelError(f"{where}: .subckt without a name")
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
        raise ModelError(f"{shown}: no subcircuit {name}")
    return cells[name]


def _instances(cell, master):
    """(where, nodes, parameters) of every X line in `cell` that instantiates `master`."""
    found = []
    for where, tokens in cell.lines:
        if not tokens[0].startswith("x") or _master(tokens) != master:
            continue
        try:
            positional, parameters = _split_parameters(tokens[1:])
        except ModelError as error:
            raise ModelError(f"{where}: {error}") from None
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
    top_wire: float  # F, wire estimates on TOP inside the array cell


def read_array(*paths):
    """The kite_cdac array of the netlist files: bit units, cap_cmim sizes, dummy and top wires."""
    cells = read_subcircuits(*paths)
    bit = _cell(cells, BIT_CELL, paths)
    array = _cell(cells, ARRAY_CELL, paths)

    # one bit
    if "top" not in bit.ports or "d" not in bit.ports:
        raise ModelError(f"{BIT_CELL} has no TOP or D port")
    capacitors = [entry for entry in _instances(bit, KIT_CAPACITOR) if entry[1][:1] == ["top"]]
    if len(capacitors) != 1:
        raise ModelError(f"{BIT_CELL}: {len(capacitors)} {KIT_CAPACITOR} on TOP, expected 1")
    where, _, parameters = capacitors[0]
    unit_width, unit_length = _capacitor_size(where, parameters)
    multiplier = parameters.get("m", "1").strip("'\"").replace(" ", "")

    # bits by their data pin
    top_port = "top"
    units = {}
    for where, nodes, parameters in _instances(array, BIT_CELL):
        if len(nodes) != len(bit.ports):
            raise ModelError(f"{where}: {len(nodes)} nodes, {BIT_CELL} has {len(bit.ports)} ports")
        pins = dict(zip(bit.ports, nodes))
        match = re.fullmatch(r"d(\d+)", pins["d"])
        if not match or pins["d"] not in array.ports or int(match.group(1)) >= BITS:
            raise ModelError(f"{where}: data pin on {pins['d']}, not one of D9 to D0")
        index = int(match.group(1))
        if pins["top"] != top_port:
            raise ModelError(f"{where}: bit {index} is not on TOP")
        if index in units:
            raise ModelError(f"{where}: a second instance of bit {index}")
        if "units" not in parameters:
            raise ModelError(f"{where}: bit {index} gives no units")
        units[index] = _bit_units(multiplier, spice_count(parameters["units"], f"{where}: units"), where)
    missing = [index for index in range(BITS) if index not in units]
    if missing:
        raise ModelError(f"{ARRAY_CELL}: no instance of bit {', '.join(map(str, missing))}")

    # dummy and wires
    dummies = [entry for entry in _instances(array, KIT_CAPACITOR) if entry[1][:1] == [top_port]]
    if len(dummies) != 1:
        raise ModelError(f"{ARRAY_CELL}: {len(dummies)} dummy {KIT_CAPACITOR} on TOP, expected 1")
    where, _, parameters = dummies[0]
    dummy_width, dummy_length = _capacitor_size(where, parameters)
    dummy_units = spice_count(parameters.get("m", "1"), f"{where}: m")
    top_wire = 0.0
    for where, tokens in array.lines:
        if tokens[0].startswith("c") and top_port in tokens[1:3]:
            if len(tokens) < 4 or tokens[1] == tokens[2]:
                raise ModelError(f"{where}: cannot read the capacitor {' '.join(tokens)!r}")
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


def _capacitor_size(where, parameters):
    if "w" not in parameters or "l" not in parameters:
        raise ModelError(f"{where}: {KIT_CAPACITOR} without w and l")
    width = spice_number(parameters["w"], f"{where}: w")
    length = spice_number(parameters["l"], f"{where}: l")
    if width <= 0 or length <= 0:
        raise ModelError(f"{where}: {KIT_CAPACITOR} of {width} by {length} m")
    return width, length


def _bit_units(multiplier, units, where):
    if multiplier in ("{units}", "units"):
        return units
    return spice_count(multiplier, f"{where}: m of the bit capacitor")


def unit_capacitance(width, length):
    """Area and perimeter capacitance of one cap_cmim, in farads."""
    return AREA_CAPACITANCE * width * length + PERIMETER_CAPACITANCE * 2 * (width + length)


# TOP PLATES
@dataclass(frozen=True)
class Side:
    """Capacitors on one top plate in farads; bits has a last axis of bits 0 to 9."""

    bits: np.ndarray
    dummy: np.ndarray
    parasitic: float  # to fixed potentials, wires on the top plate

    @property
    def array_total(self):
        return self.bits.sum(axis=-1) + self.dummy

    @property
    def total(self):
        return self.array_total + self.parasitic

    @property
    def gain(self):
        """C_arr / C_tot, the share of a bottom-plate step that reaches the top plate."""
        return self.array_total / self.total


def nominal_side(array, wire=0.0):
    """Drawn capacitors of one side, with the array's own top wires and `wire` from outside it."""
    bits = np.array([count * unit_capacitance(array.unit_width, array.unit_length) for count in array.units])
    dummy = np.array(array.dummy_units * unit_capacitance(array.dummy_width, array.dummy_length))
    return Side(bits, dummy, array.top_wire + wire)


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
            raise ModelError(f"{where}: {len(nodes)} nodes, {ARRAY_CELL} has {len(array.ports)} ports")
        pins = dict(zip(array.ports, nodes))
        side = {pins["vrefn"]: "p", pins["vrefp"]: "n"}.get(pins["vdum"])
        if side is None or side in plates:
            raise ModelError(f"{where}: dummy on {pins['vdum']}, expected one array on each reference")
        plates[side] = pins["top"]
    if set(plates) != {"p", "n"}:
        raise ModelError(f"{ANALOG_CELL}: {len(plates)} arrays, expected a P and an N array")

    comparators = _instances(top, COMPARATOR_CELL)
    if len(comparators) != 1:
        raise ModelError(f"{ANALOG_CELL}: {len(comparators)} comparators, expected 1")
    where, nodes, _ = comparators[0]
    pins = dict(zip(comparator.ports, nodes))
    if (pins.get("inp"), pins.get("inn")) != (plates["n"], plates["p"]):
        raise ModelError(f"{where}: comparator INP and INN are not on the N and P top plates")

    wires = {"p": 0.0, "n": 0.0}
    for where, tokens in top.lines:
        if not tokens[0].startswith("c"):
            continue
        for side, plate in plates.items():
            if plate in tokens[1:3]:
                if len(tokens) < 4 or tokens[1] == tokens[2]:
                    raise ModelError(f"{where}: cannot read the capacitor {' '.join(tokens)!r}")
                wires[side] += spice_number(tokens[3], where)
    return TopWires(wires["p"], wires["n"])


def drawn_sides(analog, *netlists):
    """Nominal P and N sides from the cells' netlists (kite_cdac, kite_comparator) and kite_analog."""
    array = read_array(*netlists)
    wires = read_top_wires(analog, *netlists)
    return nominal_side(array, wires.p), nominal_side(array, wires.n)


# TRANSITIONS
def bit_levels(codes, high, low):
    """Bottom-plate voltage of bits 0 to 9 for every code, shape (codes, 10)."""
    codes = np.asarray(codes, dtype=np.int64)
    if np.any(codes < 0) or np.any(codes > DAC_MAX):
        raise ModelError(f"trial codes outside 0 to {DAC_MAX}")
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    return np.where(bits == 1, high, low)


def top_plate_step(side, codes, dummy_level, vin, vrefp, vrefn):
    """V_top - VCMT after the trial: sum_i C_i (V_bottom,i - VIN) / C_tot.

    Shapes broadcast over the leading axes of the side's capacitors, with codes last.
    """
    levels = bit_levels(codes, vrefp, vrefn)
    bits = np.asarray(side.bits)[..., None, :]
    dummy = np.asarray(side.dummy)[..., None]
    vin = np.asarray(vin)
    charge = (bits * (levels - vin[..., None, None])).sum(axis=-1) + dummy * (dummy_level - vin[..., None])
    return charge / np.asarray(side.total)[..., None]


def top_plate_difference(p, n, codes, vinp, vinn, vrefp=0.95, vrefn=0.15):
    """V_topN - V_topP at trial code D on the P array and 1023 - D on the N array."""
    codes = np.asarray(codes, dtype=np.int64)
    topn = top_plate_step(n, DAC_MAX - codes, vrefp, vinn, vrefp, vrefn)
    topp = top_plate_step(p, codes, vrefn, vinp, vrefp, vrefn)
    return topn - topp


def slope(p, n):
    """d(V_topN - V_topP) / d(VINP - VINN), the mean of both sides' C_arr / C_tot."""
    return 0.5 * (np.asarray(p.gain) + np.asarray(n.gain))


def transitions(p, n, codes, offset_mv=0.0, vrefp=0.95, vrefn=0.15, vcm=0.55):
    """Input x (10-bit LSB) at which the decision at each trial code D flips.

    D goes to the P array and 1023 - D to the N array. offset_mv is the comparator's offset at
    the top plates, positive when TOPN must exceed TOPP for COMP to go high, so a positive
    offset moves every transition up. V_topN - V_topP = offset is solved exactly for the
    differential input. With unequal sides the common mode does not cancel, and leaves a
    shift common to every code.
    """
    for name, value in (("offset_mv", offset_mv), ("vrefp", vrefp), ("vrefn", vrefn), ("vcm", vcm)):
        if not np.all(np.isfinite(value)):
            raise ModelError(f"{name} is not finite")

    # V_topN - V_topP = base + slope * (VINP - VINN), exactly linear
    base = top_plate_difference(p, n, codes, vcm, vcm, vrefp, vrefn)
    gain = slope(p, n)
    offset = np.asarray(offset_mv) * 1e-3
    differential = (offset[..., None] - base) / gain[..., None]
    return input_to_x(differential)


def input_to_x(differential):
    """x = 1024 (VINP - VINN + 0.8 V) / 1.6 V."""
    return np.asarray(differential) / LSB_V + MID_SCALE


def top_plate_to_lsb(volts, p, n):
    """A difference at the comparator input as input x, through C_tot / C_arr."""
    return np.asarray(volts) / slope(p, n) / LSB_V


# MISMATCH
def read_matching_coefficient(path=None):
    """Relative sigma of a 1 um2 cap_cmim, from the kit's mismatch model.

    The cap_cmim subcircuit of the kit's capacitors_mod_mismatch.lib draws cap_carea_mm = agauss(1, A, 1) and scales the capacitor by
    1 + (cap_carea_mm - 1) / sqrt(l w / 1 um2), so a capacitor's sigma is A / sqrt(area).
    """
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ModelError("PDK_ROOT is not set, so the kit's cap_cmim mismatch model cannot be read")
        path = Path(root) / KIT_MISMATCH_LIB
    source = _subcircuit_text(path, KIT_CAPACITOR)

    draw = re.search(r"cap_carea_mm\s*=\s*'?\s*agauss\s*\(([^,]*),([^,]*),(.*)\)\s*'?\s*$", source, re.MULTILINE)
    if not draw:
        raise ModelError(f"{path}: {KIT_CAPACITOR} has no agauss draw of cap_carea_mm")
    nominal = spice_number(draw.group(1), f"{path}: agauss nominal")
    variation = spice_number(draw.group(2), f"{path}: agauss variation")
    sigmas = draw.group(3).replace(" ", "")
    if sigmas not in ("(mm_ok!=1?0:1)", "1"):
        raise ModelError(f"{path}: agauss sigma argument {draw.group(3).strip()!r} is not read")
    if nominal != 1 or variation <= 0:
        raise ModelError(f"{path}: agauss({nominal}, {variation}, ...) is not a relative draw about 1")

    scaled = re.search(r"scale\s*=\s*'([^']*)'", source)
    if not scaled or scaled.group(1).replace(" ", "") != "(1+(cap_carea_mm-1)/sqrt(l*w*1e12))":
        raise ModelError(f"{path}: {KIT_CAPACITOR} does not scale by 1 + (cap_carea_mm - 1)/sqrt(l w / 1 um2)")
    return variation


def _subcircuit_text(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from error
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ModelError(f"{path}: no subcircuit {name}")
    return match.group(1)


def unit_sigma(coefficient, width, length):
    """Relative sigma of one cap_cmim of width by length metres."""
    return coefficient / math.sqrt(width * length / 1e-12)


def draw_sides(p, n, array, coefficient, rng, count):
    """`count` mismatch draws of both sides, as Sides with a leading axis of draws.

    Every unit is drawn on its own, so a bit of k units has an absolute sigma of sqrt(k)
    units. The netlist's m= copies share one draw in ngspice, which the layout's separate
    units do not.
    """
    if not math.isfinite(coefficient) or coefficient < 0:
        raise ModelError(f"matching coefficient {coefficient} is not a finite sigma")
    units = np.array(array.units, dtype=float)
    bit_sigma = unit_sigma(coefficient, array.unit_width, array.unit_length) * np.sqrt(units) / units
    dummy_sigma = unit_sigma(coefficient, array.dummy_width, array.dummy_length) / math.sqrt(array.dummy_units)

    def draw(side):
        normal = rng.standard_normal((count, BITS + 1))
        bits = side.bits * (1 + bit_sigma * normal[:, :BITS])
        dummy = side.dummy * (1 + dummy_sigma * normal[:, BITS])
        return Side(bits, dummy, side.parasitic)

    p_draws = draw(p)
    return p_draws, draw(n)


# WIDTHS
def width_errors(x, codes):
    """Code widths x(c+1) - x(c) less the table's D(c+1) - D(c)."""
    return np.diff(np.asarray(x, dtype=float), axis=-1) - np.diff(np.asarray(codes, dtype=float))


def draw_passes(x, codes, limit=1.0):
    """Every width within `limit` of the table's and above zero, for each draw."""
    widths = np.diff(np.asarray(x, dtype=float), axis=-1)
    errors = width_errors(x, codes)
    return np.all(np.abs(errors) <= limit, axis=-1) & np.all(widths > 0, axis=-1)


def worst_width_error(errors):
    """(error, draw, width index) of the largest |error|, the first one on a tie."""
    errors = np.atleast_2d(np.asarray(errors, dtype=float))
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("no finite width errors")
    flat = int(np.argmax(np.abs(errors)))
    draw, index = np.unravel_index(flat, errors.shape)
    return float(errors[draw, index]), int(draw), int(index)


# COMPARATOR
def decision_band_log10(tau, t0, available, reference=1e-3):
    """log10 of the input (V) at the comparator below which t = t0 + tau ln(reference / v) exceeds
    `available`. The band itself is far below what a float holds, so its logarithm is kept."""
    if not all(math.isfinite(value) for value in (tau, t0, available, reference)) or tau <= 0 or reference <= 0:
        raise ModelError(f"decision timing tau {tau}, t0 {t0} cannot give a band")
    return math.log10(reference) - (available - t0) / tau / math.log(10)


def decision_probability(x, transition, noise_lsb):
    """Chance that COMP is high for input x, with Gaussian comparator noise of noise_lsb rms."""
    x = np.asarray(x, dtype=float)
    if noise_lsb <= 0:
        return (x >= transition).astype(float)
    scaled = (x - transition) / (noise_lsb * math.sqrt(2))
    return 0.5 * (1 + np.vectorize(math.erf)(scaled))


def noisy_decisions(x, transition, noise_lsb, rng):
    """Single decisions at inputs x, each with its own comparator noise sample."""
    x = np.asarray(x, dtype=float)
    return x + noise_lsb * rng.standard_normal(x.shape) >= transition


# WAKE-UP
# After PD falls the two-flop synchroniser starts the first conversion within three clocks. Its
# sampling instant comes on the sixth rising edge after that and its DONE on the sixteenth, and
# the control's outputs follow 2 ns late.
SYNC_CLOCKS_EARLIEST = 2
SYNC_CLOCKS_LATEST = 3
SAMPLE_CLOCKS = 6
DONE_CLOCKS = 16
CONVERSION_CLOCKS = 16
OUTPUT_DELAY_NS = 2.0


def wake_us(settle_us, period_ns):
    """Power-down release to the first valid DONE, in us.

    A conversion is valid once its sampling instant, taken at the earliest release phase, comes
    after the bias generator and VCMT have settled. Its DONE is taken at the latest phase.
    """
    if not (math.isfinite(settle_us) and math.isfinite(period_ns)) or settle_us < 0 or period_ns <= 0:
        raise ModelError(f"wake-up from a settling time of {settle_us} us at a {period_ns} ns clock")
    first_sample_ns = (SYNC_CLOCKS_EARLIEST + SAMPLE_CLOCKS) * period_ns
    conversions = max(0, math.ceil((1e3 * settle_us - first_sample_ns) / (CONVERSION_CLOCKS * period_ns)))
    done_ns = (SYNC_CLOCKS_LATEST + DONE_CLOCKS - 1 + CONVERSION_CLOCKS * conversions) * period_ns
    return (done_ns + OUTPUT_DELAY_NS) * 1e-3
