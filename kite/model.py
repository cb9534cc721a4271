"""Transitions of the kite converter from the charge balance of its two arrays, in 10-bit LSB.

transitions places x(c) for given sides, comparator offset and references, and top_plate_to_lsb
refers a voltage at the comparator input to x. Capacitances are in farads and voltages in volts,
and a ModelError is raised for anything that the model cannot solve. The arrays and the kit's
matching coefficient are read by kite.netlist.
"""

import math
from dataclasses import dataclass

import numpy as np

from kite import netlist
from kite.netlist import BITS

DAC_MAX = (1 << BITS) - 1
SPAN_V = 1.6  # differential input from dark to full well
LSB_V = SPAN_V / (1 << BITS)
MID_SCALE = 1 << (BITS - 1)  # x at zero differential input

# cmim_core of the kit: CJ = cap_carea (1.5 fF/um2 at cap_typ) and CJSW = 40 aF/um
AREA_CAPACITANCE = 1.5e-3  # F/m2
PERIMETER_CAPACITANCE = 40e-12  # F/m


class ModelError(ValueError):
    """A figure or a set of capacitors that the model cannot use."""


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
    def parasitic_share(self):
        """C_par / C_arr, the top plate's capacitance to still nets against the array's."""
        return self.parasitic / self.array_total

    @property
    def gain(self):
        """C_arr / C_tot, the share of a bottom-plate step that reaches the top plate."""
        return self.array_total / self.total


def nominal_side(array, wire=0.0):
    """Capacitors of one side, with the array's own top wires and `wire` from outside it.

    A bit's capacitance to TOP is its units plus the wiring from its bottom plate to TOP, which
    moves with the bit as its units do.
    """
    unit = unit_capacitance(array.unit_width, array.unit_length)
    bits = np.array([count * unit for count in array.units]) + np.array(array.bit_wiring)
    dummy = np.array(array.dummy_units * unit_capacitance(array.dummy_width, array.dummy_length) + array.dummy_wiring)
    return Side(bits, dummy, array.top_wire + wire)


def drawn_sides(analog, *netlists):
    """Nominal P and N sides from the cells' netlists (kite_cdac, kite_comparator) and kite_analog."""
    array = netlist.read_array(*netlists)
    wires = netlist.read_top_wires(analog, *netlists)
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

    unit_bits = units * unit_capacitance(array.unit_width, array.unit_length)
    unit_dummy = array.dummy_units * unit_capacitance(array.dummy_width, array.dummy_length)

    # only the units are drawn, not the wiring beside them
    def draw(side):
        normal = rng.standard_normal((count, BITS + 1))
        bits = side.bits + unit_bits * bit_sigma * normal[:, :BITS]
        dummy = side.dummy + unit_dummy * dummy_sigma * normal[:, BITS]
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
