import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from kite import blocksim, fitter, model, netlist, yield_bench
from kite.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
CDAC = ROOT / "spice" / "cdac.sp"
ANALOG = ROOT / "spice" / "analog.sp"
COMPARATOR = ROOT / "spice" / "comparator.sp"
CODES = np.array(fitter.thresholds())
TABLE_WIDTHS = np.diff(CODES)


@pytest.fixture(scope="module")
def array():
    return netlist.read_array(CDAC)


@pytest.fixture(scope="module")
def wires():
    return netlist.read_top_wires(ANALOG, CDAC, COMPARATOR)


@pytest.fixture(scope="module")
def sides(array, wires):
    return model.nominal_side(array, wires.p), model.nominal_side(array, wires.n)


def edited_copy(source, folder, old, new, name="copy.sp"):
    text = Path(source).read_text()
    assert old in text, f"{source} no longer holds {old!r}"
    path = folder / name
    path.write_text(text.replace(old, new, 1))
    return path


def with_units(array, bit, units):
    counts = list(array.units)
    counts[bit] = units
    return dataclasses.replace(array, units=tuple(counts))


# SIDES
def test_drawn_sides(sides):
    p, n = model.drawn_sides(ANALOG, CDAC, COMPARATOR)
    unit = model.unit_capacitance(1.15e-6, 1.15e-6)
    assert float(p.array_total) == pytest.approx(1024 * unit, rel=1e-9, abs=1e-21)
    assert float(p.total) == pytest.approx(1024 * unit + 10e-15, rel=1e-9, abs=1e-21)
    assert np.allclose(n.bits, sides[1].bits)


# TRANSITIONS
def test_no_mismatch_gives_the_table(array, sides):
    p, n = sides
    p_draws, n_draws = model.draw_sides(p, n, array, 0.0, np.random.default_rng(1), 3)
    x = model.transitions(p_draws, n_draws, CODES)
    assert np.abs(x - CODES).max() < 1e-9
    assert np.abs(np.diff(x, axis=-1) - TABLE_WIDTHS).max() < 1e-9
    assert model.draw_passes(x, CODES).all()


def test_bit_8_a_unit_short_moves_its_carries(array):
    short = with_units(array, 8, 255)
    x = model.transitions(model.nominal_side(short), model.nominal_side(short), CODES)
    errors = model.width_errors(x, CODES)

    # Both arrays hold 1023 units. By charge balance x(D) = 512 (2 D - 1024 - s) / 1023 + 512,
    # with s = +1 where bit 8 of D is set and -1 where it is clear, so a width w gains
    # w / 1023 and loses or gains 1024 / 1023 where bit 8 changes.
    for index, width in enumerate(TABLE_WIDTHS):
        step = ((CODES[index + 1] >> 8) & 1) - ((CODES[index] >> 8) & 1)
        assert errors[index] == pytest.approx(width / 1023 - step * 1024 / 1023, abs=1e-9)
    carry_256 = int(np.flatnonzero((CODES[:-1] < 256) & (CODES[1:] >= 256))[0])
    carry_512 = int(np.flatnonzero((CODES[:-1] < 512) & (CODES[1:] >= 512))[0])
    assert errors[carry_256] < -0.99 and errors[carry_512] > 1.0


def test_positive_offset_moves_every_transition_up(sides):
    p, n = sides
    one_lsb_mv = 1e3 * model.LSB_V * float(model.slope(p, n))
    up = model.transitions(p, n, CODES, offset_mv=2 * one_lsb_mv)
    down = model.transitions(p, n, CODES, offset_mv=-one_lsb_mv)
    assert np.allclose(up - CODES, 2.0, atol=1e-9)
    assert np.allclose(down - CODES, -1.0, atol=1e-9)
    assert float(model.top_plate_to_lsb(one_lsb_mv * 1e-3, p, n)) == pytest.approx(1.0)


def test_solved_transition_balances_the_top_plates(array, sides):
    p, n = sides
    p_draws, n_draws = model.draw_sides(p, n, array, 0.05, np.random.default_rng(7), 4)
    x = model.transitions(p_draws, n_draws, CODES, offset_mv=1.3, vcm=0.6)
    differential = (x - model.MID_SCALE) * model.LSB_V
    vinp, vinn = 0.6 + differential / 2, 0.6 - differential / 2
    for draw in range(4):
        side_p = model.Side(p_draws.bits[draw], p_draws.dummy[draw], p.parasitic)
        side_n = model.Side(n_draws.bits[draw], n_draws.dummy[draw], n.parasitic)
        for index in range(0, len(CODES), 37):
            difference = model.top_plate_difference(side_p, side_n, [CODES[index]], vinp[draw, index], vinn[draw, index])
            assert difference[0] == pytest.approx(1.3e-3, abs=1e-12)


def test_common_mode_under_mismatch_shifts_every_code_alike(array, sides):
    p, n = sides
    p_draws, n_draws = model.draw_sides(p, n, array, 0.05, np.random.default_rng(3), 2)
    low = model.transitions(p_draws, n_draws, CODES, vcm=0.50)
    high = model.transitions(p_draws, n_draws, CODES, vcm=0.60)
    shift = high - low
    assert np.abs(shift).min() > 1e-6
    assert np.allclose(shift, shift[:, :1], atol=1e-9)


def test_non_finite_offset_fails(sides):
    with pytest.raises(ModelError):
        model.transitions(*sides, CODES, offset_mv=float("nan"))


# MISMATCH
def test_units_are_drawn_one_by_one(array, sides):
    p, n = sides
    p_draws, _ = model.draw_sides(p, n, array, 0.01, np.random.default_rng(11), 20000)
    unit = model.unit_capacitance(array.unit_width, array.unit_length)
    sigma_units = p_draws.bits.std(axis=0) / unit
    expected = 0.01 / 1.15 * np.sqrt(array.units)
    assert np.allclose(sigma_units, expected, rtol=0.04)


def test_width_error_sigma_at_the_512_carry(array, sides):
    p, n = sides
    p_draws, n_draws = model.draw_sides(p, n, array, 0.01, np.random.default_rng(5), 4000)
    errors = model.width_errors(model.transitions(p_draws, n_draws, CODES), CODES)
    carry = int(np.flatnonzero((CODES[:-1] < 512) & (CODES[1:] >= 512))[0])

    # 1023 units change sides at the carry on each array, and the two arrays average
    expected = math.sqrt(1023) * 0.01 / 1.15 / math.sqrt(2)
    assert errors[:, carry].std() == pytest.approx(expected, rel=0.05)


# WIDTHS
def test_draw_pass_limits():
    codes = np.array([1, 2, 4, 7])
    assert model.draw_passes(np.array([1.0, 3.0, 4.0, 7.0]), codes)  # errors +1, -1, 0
    assert not model.draw_passes(np.array([1.0, 3.01, 4.0, 7.0]), codes)
    assert not model.draw_passes(np.array([1.0, 2.0, 1.9, 7.0]), np.array([1, 2, 2.5, 7]))


def test_worst_width_error_in_both_orders():
    assert model.worst_width_error([[0.1, -0.6], [0.5, 0.2]]) == (-0.6, 0, 1)
    assert model.worst_width_error([[0.5, 0.2], [0.1, -0.6]]) == (-0.6, 1, 1)
    assert model.worst_width_error([[0.2, 0.7], [-0.3, 0.1]]) == (0.7, 0, 1)
    with pytest.raises(ModelError):
        model.worst_width_error([[0.1, float("nan")]])


def test_yield_of_the_drawn_array_and_of_a_short_bit(array, sides, wires):
    p, n = sides
    percent, worst, draw, code = yield_bench.yield_figures(p, n, array, 0.01, CODES)
    assert percent == 100.0
    assert 0 < abs(worst) < 1 and 1 <= draw <= 200 and 1 <= code <= 254

    short = with_units(array, 8, 255)
    percent, worst, _, _ = yield_bench.yield_figures(
        model.nominal_side(short, wires.p),
        model.nominal_side(short, wires.n),
        short,
        0.01,
        CODES,
    )
    assert percent < 50 and abs(worst) > 1


def test_speed_as_signoff_passes_it():
    assert yield_bench.read_speed("1") == 1
    assert yield_bench.read_speed("0.0") == 0
    for text in ("2", "0.5", "fast", ""):
        with pytest.raises(blocksim.BlockSimError):
            yield_bench.read_speed(text)


def test_yield_bench_without_its_environment_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(key, raising=False)
    assert yield_bench.main() == 1
    assert "SIGNOFF_" in capsys.readouterr().err


def test_yield_bench_with_a_broken_array_fails(monkeypatch, tmp_path, capsys):
    cells = edited_copy(CDAC, tmp_path, "D8 kite_cdac_bit units=256", "D8 kite_cdac_bit units=2x56", "cells.spice")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    assert yield_bench.main() == 1
    assert "units" in capsys.readouterr().err


# TOP-PLATE PARASITIC
def test_parasitic_share_known_answer():
    side = model.Side(np.array([1e-12, 2e-12]), np.array(1e-12), 0.2e-12)
    assert float(side.parasitic_share) == pytest.approx(0.05, rel=1e-9)
    assert float(side.gain) == pytest.approx(4 / 4.2, rel=1e-9)


# COMPARATOR
def test_decision_band_known_answer():
    # t = 2 ns + 0.1 ns ln(1 mV / v) reaches 29.25 ns at v = 1 mV exp(-272.5)
    expected = math.log10(1e-3) - 272.5 / math.log(10)
    assert model.decision_band_log10(0.1, 2.0, 29.25) == pytest.approx(expected)
    with pytest.raises(ModelError):
        model.decision_band_log10(-0.1, 2.0, 29.25)


# WAKE-UP
def test_wake_up_with_a_settled_bias_is_the_first_done():
    assert model.wake_us(0.2, 62.5) == pytest.approx(1.127)
    assert model.wake_us(0.2, 500.0) == pytest.approx(9.002)


def test_wake_up_waits_a_conversion_for_a_late_bias():
    assert model.wake_us(0.6, 62.5) == pytest.approx(2.127)
    assert model.wake_us(0.5, 62.5) == pytest.approx(1.127)


@pytest.mark.parametrize("settle, period", [(-0.1, 62.5), (float("nan"), 62.5), (0.2, 0.0)])
def test_wake_up_refuses_bad_figures(settle, period):
    with pytest.raises(model.ModelError):
        model.wake_us(settle, period)
